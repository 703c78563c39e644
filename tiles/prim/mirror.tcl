namespace eval tiles::prim {}

proc tiles::prim::mirror {d} {
    set rows {}
    foreach sites [tiles::place::sites $d] {
        lappend rows [dict create leaf [dict get $d dev] sites $sites nets [dict get $d nets]]
    }
    tiles::array::draw $rows [tiles::netlist::ports $d] [tiles::dict::rail $d] [dict get $d ring] \
        [dict get $d nets A S]
}
