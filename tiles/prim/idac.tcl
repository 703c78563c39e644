namespace eval tiles::prim {}

proc tiles::prim::idac {d} {
    # NETS: cell k drains into Ck, and its switches take Ck to OUT and OUTB
    set cells [dict create A {D G G G S S}]
    set switches {}
    for {set k 0} {$k < [dict get $d bits]} {incr k} {
        dict set cells [tiles::pattern::Letter [expr {$k + 1}]] [list D C$k G G S S]
        dict set switches [tiles::pattern::Letter [expr {2 * $k}]] [list D OUT G B$k S C$k]
        dict set switches [tiles::pattern::Letter [expr {2 * $k + 1}]] [list D OUTB G BN$k S C$k]
    }

    # STACK: half the switch rows, the cell rows, the other half
    set lower {}
    foreach sites [tiles::place::sites [dict replace $d pattern [dict get $d switch_pattern]]] {
        lappend lower [dict create leaf [dict get $d switch] sites $sites nets $switches]
    }
    set half [expr {[llength $lower] / 2}]
    set rows [lrange $lower 0 $half-1]
    foreach sites [tiles::place::sites $d] {
        lappend rows [dict create leaf [dict get $d dev] sites $sites nets $cells]
    }
    lappend rows {*}[lrange $lower $half end]

    tiles::array::draw $rows [tiles::netlist::ports $d] [tiles::dict::rail $d] [dict get $d ring] S
}
