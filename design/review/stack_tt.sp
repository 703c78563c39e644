gm_core NMOS stack headroom, tt 27 C
* make review runs a copy of this deck in build/review, where sky130.lib.spice links to the kit.
.lib sky130.lib.spice tt
.temp 27
.include stack_headroom.cir
.end
