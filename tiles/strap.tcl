# Straps: met2 tracks under each row, met1 columns from the leaf pins down to them, met3 spines
# that join one net's tracks across rows, and the labelled met2 pins at the cell's left edge.
namespace eval tiles::strap {
    variable track_width 60      ;# 0.30 um
    variable track_pitch 96      ;# 0.48 um
    variable via1 52             ;# drawn via1, cut and enclosure
    variable via2 56             ;# drawn via2, cut and enclosure
    variable spine_width 80      ;# 0.40 um met3
    variable spine_pitch 160
    variable margin 40           ;# below the lowest track
    variable clearance 90        ;# from the nearest track's centre to the leaf box
}

proc tiles::strap::via {type size x y} {
    set half [expr {$size / 2}]
    tiles::place::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tiles::strap::track {x0 x1 y} {
    variable track_width
    set half [expr {$track_width / 2}]
    tiles::place::rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# A leaf pin (met1 box) extended down to its track, with the via1 on the track.
proc tiles::strap::drop {pin x y track_y} {
    variable via1
    lassign $pin x0 y0 x1 y1
    set bottom [expr {$track_y - $via1 / 2 - 10}]
    tiles::place::rect metal1 [expr {$x + $x0}] $bottom [expr {$x + $x1}] [expr {$y + $y1}]
    via m2contact $via1 [expr {$x + ($x0 + $x1) / 2}] $track_y
}

# Track centres of one row, nearest to the leaves first, and the leaf origin above them.
proc tiles::strap::layout {base count} {
    variable track_pitch
    variable track_width
    variable margin
    variable clearance
    set first [expr {$base + $margin + $track_width / 2}]
    set centres {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend centres [expr {$first + $k * $track_pitch}]
    }
    set leaf_y [expr {$first + ($count - 1) * $track_pitch + $clearance}]
    return [list $centres $leaf_y]
}

proc tiles::strap::spine {x y0 y1 tracks} {
    variable spine_width
    variable via2
    set half [expr {$spine_width / 2}]
    tiles::place::rect metal3 [expr {$x - $half}] [expr {$y0 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
    foreach y $tracks {
        via via2 $via2 $x $y
    }
}

# A port label on the met2 stub that ends at the cell's left edge.
proc tiles::strap::pin {net index x y} {
    variable track_width
    set half [expr {$track_width / 2}]
    box values $x [expr {$y - $half}] [expr {$x + $track_width}] [expr {$y + $half}]
    label $net c metal2
    port $net make $index
}
