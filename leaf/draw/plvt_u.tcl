source [file join [file dirname [info script]] mos.tcl]
leaf_draw plvt_u {mos_finger plvt_u pmos 2.0 0.5}
