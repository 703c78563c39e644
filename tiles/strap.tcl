# Straps: met2 tracks in the channels between rows, met1 columns from the leaf pins up or down to
# them, met3 spines that join one net's tracks across channels, and the labelled met2 pins at the
# cell's left edge.
namespace eval tiles::strap {
    variable track_width 60      ;# 0.30 um
    variable track_pitch 96      ;# 0.48 um
    variable via1 52             ;# drawn via1, cut and enclosure
    variable via2 56             ;# drawn via2, cut and enclosure
    variable spine_width 80      ;# 0.40 um met3
    variable spine_pitch 160
    variable margin 40           ;# from an outer track's edge to the content's edge
    variable clearance 90        ;# from the nearest track's centre to the leaf box
}

proc tiles::strap::via {type size x y} {
    set half [expr {$size / 2}]
    tiles::place::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tiles::strap::track {x0 x1 y {width ""}} {
    variable track_width
    if {$width eq ""} {set width $track_width}
    set half [expr {$width / 2}]
    tiles::place::rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# A leaf pin (met1 box) extended up or down to its track, with the via1 on the track. A MIM
# unit's bottom-plate pin is met3 and takes a via2 down to its met2 track.
proc tiles::strap::drop {pin x y track_y {metal metal1} {contact m2contact}} {
    variable via1
    variable via2
    set size [expr {$contact eq "via2" ? $via2 : $via1}]
    lassign $pin x0 y0 x1 y1
    set reach [expr {$size / 2 + 10}]
    if {$track_y < $y + $y0} {
        set low [expr {$track_y - $reach}]
        set high [expr {$y + $y1}]
    } else {
        set low [expr {$y + $y0}]
        set high [expr {$track_y + $reach}]
    }
    tiles::place::rect $metal [expr {$x + $x0}] $low [expr {$x + $x1}] $high
    via $contact $size [expr {$x + ($x0 + $x1) / 2}] $track_y
}

# Track centres of one channel, bottom to top, and the channel's upper edge. An outer channel
# keeps the margin to the content's edge, an inner one the clearance to the leaves.
proc tiles::strap::channel {base count outer_below outer_above} {
    variable track_width
    lanes $base [lrepeat $count $track_width] $outer_below $outer_above
}

# The same for lanes of the given widths, which keep the gap of two tracks between them.
proc tiles::strap::lanes {base widths outer_below outer_above} {
    variable track_pitch
    variable track_width
    variable margin
    variable clearance
    set centres {}
    set edge ""
    foreach width $widths {
        if {$edge eq ""} {
            set centre [expr {$base + ($outer_below ? $margin : $clearance - $track_width / 2) + $width / 2}]
        } else {
            set centre [expr {$edge + $track_pitch - $track_width + $width / 2}]
        }
        lappend centres $centre
        set edge [expr {$centre + $width - $width / 2}]
    }
    set top [expr {$edge + ($outer_above ? $margin : $clearance - $track_width / 2)}]
    return [list $centres $top]
}

# The width of a track of n slots, as wide as n tracks and the gaps between them.
proc tiles::strap::width {slots} {
    variable track_pitch
    variable track_width
    expr {$track_width + ($slots - 1) * $track_pitch}
}

proc tiles::strap::spine {x y0 y1 tracks {width ""}} {
    variable spine_width
    variable via2
    if {$width eq ""} {set width $spine_width}
    set half [expr {$width / 2}]
    tiles::place::rect metal3 [expr {$x - $half}] [expr {$y0 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
    foreach y $tracks {
        via via2 $via2 $x $y
    }
}

# A plain label, no port, at the left end of an inner net's met2 track. It names the net in the
# extraction and adds no pin.
proc tiles::strap::name {net x y} {
    variable track_width
    set half [expr {$track_width / 2}]
    box values $x [expr {$y - $half}] [expr {$x + $track_width}] [expr {$y + $half}]
    label $net c metal2
}

# A port label on the met2 stub that ends at the cell's left edge.
proc tiles::strap::pin {net index x y} {
    variable track_width
    set half [expr {$track_width / 2}]
    box values $x [expr {$y - $half}] [expr {$x + $track_width}] [expr {$y + $half}]
    label $net c metal2
    port $net make $index
}
