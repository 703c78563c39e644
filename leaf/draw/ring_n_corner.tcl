source [file join [file dirname [info script]] ring.tcl]
leaf_draw ring_n_corner {ring_piece ring_n_corner ntap corner}
