gm_core NMOS stack headroom, ff 70 C
* make review runs a copy of this deck in build/review, where sky130.lib.spice links to the kit.
.lib sky130.lib.spice ff
.temp 70
.include stack_headroom.cir
.end
