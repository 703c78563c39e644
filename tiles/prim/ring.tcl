# A bare guard ring around an empty box, tied to its supply by a met2 stub at the left side.
namespace eval tiles::prim {}

proc tiles::prim::ring {d} {
    set tap [dict get $d ring]
    set rail [tiles::dict::rail $d]
    lassign [dict get $d box] width height
    set hole [tiles::ring::hole $tap [list 0 0 [tiles::grid::units $width] [tiles::grid::units $height]] 0]
    lassign $hole x0 y0 x1 y1
    puts "tiles: note: [dict get $d name]: ring hole drawn [tiles::grid::um [expr {$x1 - $x0}]] x\
        [tiles::grid::um [expr {$y1 - $y0}]] um about the centre of the box of $width x $height um"
    set outer [tiles::ring::draw $tap $hole]

    set left [lindex $outer 0]
    set y [expr {($y0 + $y1) / 2}]
    tiles::strap::track $left [lindex $hole 0] $y
    tiles::ring::tie $tap $hole $y
    tiles::strap::pin $rail 1 $left $y
    return [list $rail]
}
