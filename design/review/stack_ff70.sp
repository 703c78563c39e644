gm_core NMOS stack headroom, ff 70 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.include stack_headroom.cir
.end
