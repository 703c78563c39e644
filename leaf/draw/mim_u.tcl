source [file join [file dirname [info script]] mim.tcl]
leaf_draw mim_u {mim_unit mim_u 10.0 10.0}
