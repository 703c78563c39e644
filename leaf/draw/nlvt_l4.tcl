source [file join [file dirname [info script]] mos.tcl]
leaf_draw nlvt_l4 {mos_finger nlvt_l4 nmos 1.0 4.0}
