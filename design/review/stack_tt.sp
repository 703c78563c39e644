gm_core NMOS stack headroom, tt 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include stack_headroom.cir
.end
