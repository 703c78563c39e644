source [file join [file dirname [info script]] ring.tcl]
cd [file join [file dirname [info script]] ..]
ring_piece ring_p_side ptap side
quit -noprompt
