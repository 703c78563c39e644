# Sites of the placement grid and the leaves placed on them.
namespace eval tiles::place {}

proc tiles::place::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Places a leaf with the lower-left corner of its fixed box at x y.
proc tiles::place::leaf {name x y {orient 0}} {
    box values $x $y $x $y
    if {$orient == 0} {
        getcell $name
    } else {
        getcell $name $orient
    }
}

# Each row of the pattern with the dummies added at both ends: a list of rows, each a list of
# site letters, "*" for an end dummy and "." for an empty site, which also holds a dummy.
proc tiles::place::sites {d} {
    set rows {}
    set ends [lrepeat [dict get $d dummies] *]
    foreach row [tiles::pattern::rows [dict get $d pattern]] {
        lappend rows [concat $ends [split $row ""] $ends]
    }
    return $rows
}

proc tiles::place::row {dev letters y {x 0}} {
    set leaf [tiles::grid::leaf $dev]
    lassign [dict get $leaf pitch] pitch
    set placed {}
    foreach letter $letters {
        leaf $dev $x $y
        lappend placed [list $letter $x]
        incr x $pitch
    }
    return $placed
}
