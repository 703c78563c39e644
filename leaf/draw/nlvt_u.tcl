source [file join [file dirname [info script]] mos.tcl]
cd [file join [file dirname [info script]] ..]
mos_finger nlvt_u nmos 1.0 0.5
quit -noprompt
