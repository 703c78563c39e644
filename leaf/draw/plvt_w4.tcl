source [file join [file dirname [info script]] mos.tcl]
leaf_draw plvt_w4 {mos_finger plvt_w4 pmos 4.0 0.5}
