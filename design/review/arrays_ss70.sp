mir_n_14, mir_p_124 and idac_n5 on their rc extraction, ss 70 C
* make review runs a copy of this deck in build/review/arrays, beside the extracted netlists.
.lib sky130.lib.spice ss
.temp 70
.include extracted/mir_n_14.spice
.include extracted/mir_p_124.spice
.include extracted/idac_n5.spice
.include arrays.cir
.end
