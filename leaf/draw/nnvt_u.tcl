source [file join [file dirname [info script]] mos.tcl]
leaf_draw nnvt_u {mos_finger nnvt_u nmos 1.0 0.5 nvt}
