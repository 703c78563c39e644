# A bare guard ring around an empty box, tied to its supply by a met2 stub at the left side.
namespace eval tiles::prim {}

proc tiles::prim::ring {d} {
    set tap [dict get $d ring]
    set rail [tiles::dict::rail $d]
    lassign [dict get $d box] width height
    set hole [list 0 0 [tiles::grid::units $width] [tiles::grid::units $height]]
    set hole [tiles::ring::hole $tap $hole 0]
    set outer [tiles::ring::draw $tap $hole]

    set left [lindex $outer 0]
    set y [expr {[lindex $hole 3] / 2}]
    tiles::strap::track $left [lindex $hole 0] $y
    tiles::ring::tie $tap $hole $y
    tiles::strap::pin $rail 1 $left $y
    return [list $rail]
}
