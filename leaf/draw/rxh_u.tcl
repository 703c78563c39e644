source [file join [file dirname [info script]] res.tcl]
leaf_draw rxh_u {res_xhigh rxh_u 10.0}
