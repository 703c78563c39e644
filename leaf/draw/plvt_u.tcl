source [file join [file dirname [info script]] mos.tcl]
cd [file join [file dirname [info script]] ..]
mos_finger plvt_u pmos 2.0 0.5
quit -noprompt
