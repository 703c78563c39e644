source [file join [file dirname [info script]] mos.tcl]
leaf_draw nlvt_w4 {mos_finger nlvt_w4 nmos 4.0 0.5}
