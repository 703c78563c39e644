package ifneeded tiles 0.1 [list apply {{dir} {
    foreach file {dict pattern grid place strap ring netlist lef array prim/ccpair prim/mirror
            prim/idac prim/caparray prim/ring} {
        source [file join $dir $file.tcl]
    }
    package provide tiles 0.1
}} $dir]
