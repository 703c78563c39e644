source [file join [file dirname [info script]] ring.tcl]
leaf_draw ring_p_corner {ring_piece ring_p_corner ptap corner}
