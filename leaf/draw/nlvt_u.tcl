source [file join [file dirname [info script]] mos.tcl]
leaf_draw nlvt_u {mos_finger nlvt_u nmos 1.0 0.5}
