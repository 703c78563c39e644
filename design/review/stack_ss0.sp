gm_core NMOS stack headroom, ss 0 C
* make review runs a copy of this deck in build/review, where sky130.lib.spice links to the kit.
.lib sky130.lib.spice ss
.temp 0
.include stack_headroom.cir
.end
