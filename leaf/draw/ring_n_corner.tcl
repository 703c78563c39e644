source [file join [file dirname [info script]] ring.tcl]
cd [file join [file dirname [info script]] ..]
ring_piece ring_n_corner ntap corner
quit -noprompt
