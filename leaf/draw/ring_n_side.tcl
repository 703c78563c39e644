source [file join [file dirname [info script]] ring.tcl]
leaf_draw ring_n_side {ring_piece ring_n_side ntap side}
