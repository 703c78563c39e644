# Guard rings of abutted side and corner pieces around a hole on the 1.0 um piece pitch.
namespace eval tiles::ring {
    variable side  {ptap ring_p_side   ntap ring_n_side}
    variable corner {ptap ring_p_corner ntap ring_n_corner}
}

# The hole that a ring needs around a content box with a given clearance, grown to whole pieces
# evenly on both sides, so that the content stays at the hole's centre to the grid.
proc tiles::ring::hole {tap box clearance} {
    variable side
    lassign [dict get [tiles::grid::leaf [dict get $side $tap]] pitch] length
    lassign $box x0 y0 x1 y1
    set edges {}
    foreach {low high} [list $x0 $x1 $y0 $y1] {
        set need [expr {$high - $low + 2 * $clearance}]
        set pieces [expr {($need + $length - 1) / $length}]
        set start [expr {$low - $clearance - ($pieces * $length - $need) / 2}]
        lappend edges $start [expr {$start + $pieces * $length}]
    }
    lassign $edges x0 x1 y0 y1
    return [list $x0 $y0 $x1 $y1]
}

# The hole of the ring around a content box and the ring's outer box, with the ring drawn. Without
# a ring the hole is empty and the outer box is the content's.
proc tiles::ring::enclose {tap content} {
    if {$tap eq "none"} {
        return [list {} $content]
    }
    set hole [hole $tap $content 80]
    list $hole [draw $tap $hole]
}

# Draws the ring and returns its outer box.
proc tiles::ring::draw {tap hole} {
    variable side
    variable corner
    set piece [dict get $side $tap]
    lassign [dict get [tiles::grid::leaf $piece] pitch] length width
    lassign $hole x0 y0 x1 y1

    # SIDES
    for {set x $x0} {$x < $x1} {incr x $length} {
        tiles::place::leaf $piece $x [expr {$y0 - $width}]
        tiles::place::leaf $piece $x $y1
    }
    for {set y $y0} {$y < $y1} {incr y $length} {
        tiles::place::leaf $piece [expr {$x0 - $width}] $y 90
        tiles::place::leaf $piece $x1 $y 90
    }

    # CORNERS
    set square [dict get $corner $tap]
    foreach x [list [expr {$x0 - $width}] $x1] {
        foreach y [list [expr {$y0 - $width}] $y1] {
            tiles::place::leaf $square $x $y
        }
    }

    # An n-tap ring's well covers its whole box, so the devices inside share it.
    if {$tap eq "ntap"} {
        tiles::place::rect nwell [expr {$x0 - $width}] [expr {$y0 - $width}] \
            [expr {$x1 + $width}] [expr {$y1 + $width}]
    }
    return [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
}

# A spur of side pieces from the hole's left edge into the ring, with its lower edge at y, out to
# reach but a whole piece short of the right side, so that the ring keeps one hole.
proc tiles::ring::spur {tap hole y reach} {
    variable side
    set piece [dict get $side $tap]
    lassign [dict get [tiles::grid::leaf $piece] pitch] length
    lassign $hole x0 y0 x1
    for {set x $x0} {$x < $reach && $x + 2 * $length <= $x1} {incr x $length} {
        tiles::place::leaf $piece $x $y
    }
}

# Ties the ring to the supply track that crosses its left side at height y.
proc tiles::ring::tie {tap hole y} {
    variable side
    lassign [dict get [tiles::grid::leaf [dict get $side $tap]] pitch] length width
    lassign $hole x0
    tiles::strap::via m2contact $tiles::strap::via1 [expr {$x0 - $width / 2}] $y
}
