source [file join [file dirname [info script]] ring.tcl]
cd [file join [file dirname [info script]] ..]
ring_piece ring_n_side ntap side
quit -noprompt
