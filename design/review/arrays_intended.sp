mir_n_14, mir_p_124 and idac_n5 as intended, tt 27 C
* make review runs a copy of this deck in build/review/arrays, beside the intended netlists.
.lib sky130.lib.spice tt
.temp 27
.include intended/mir_n_14.spice
.include intended/mir_p_124.spice
.include intended/idac_n5.spice
.include arrays.cir
.end
