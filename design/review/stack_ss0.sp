gm_core NMOS stack headroom, ss 0 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.include stack_headroom.cir
.end
