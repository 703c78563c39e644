# Common-centroid pair: rows of unit fingers with dummies at both ends and in every empty site,
# and the ring. A's fingers connect upwards to tracks above their row and B's downwards to tracks
# below it, in the same order away from the leaves, so that every A connection is the mirror
# image of a B connection about the cell's middle. A channel between two rows holds the lower
# row's A tracks and the upper row's B tracks about one shared source track. All tracks span the
# same length, and met3 spines right of the rows join each net's tracks across the channels.
#
# The source pin lies on the middle line, so that A's and B's source currents see the same
# resistance: with an even row count it is the middle channel's shared track, with an odd one a
# met3 feed left of the rows joins the source tracks and the pin leaves it at the middle.
namespace eval tiles::prim {}

# The nets of one device's side of a row, nearest the leaves first: drain, gate, the rail and
# the source last.
proc tiles::prim::Side {d letter rail} {
    set nets {}
    foreach net [list [dict get $d nets $letter D] [dict get $d nets $letter G] $rail \
            [dict get $d nets $letter S]] {
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

# The centres of one net's tracks, bottom to top, from a list of net and centre pairs.
proc tiles::prim::Centres {tracks net} {
    lsort -integer [lmap {name y} $tracks {expr {$name eq $net ? $y : [continue]}}]
}

proc tiles::prim::ccpair {d} {
    set dev [dict get $d dev]
    set leaf [tiles::grid::leaf $dev]
    lassign [dict get $leaf pitch] pitch height
    lassign [dict get $leaf box] box_x box_y
    set rail [tiles::dict::rail $d]
    set ports [tiles::netlist::ports $d]
    set rows [tiles::place::sites $d]
    set count [llength $rows]
    set above [Side $d A $rail]
    set below [Side $d B $rail]

    # CHANNELS AND ROWS, bottom to top
    # up($r) and down($r) map each net of row r's two sides to its track's centre.
    set tracks {}
    set leaf_y {}
    set base 0
    for {set c 0} {$c <= $count} {incr c} {
        set nets {}
        set owners {}
        if {$c > 0} {
            foreach net $above {lappend nets $net; lappend owners up}
        }
        if {$c < $count} {
            set lower [lreverse $below]
            if {[llength $nets] && [lindex $nets end] eq [lindex $lower 0]} {
                lset owners end both
                set lower [lrange $lower 1 end]
            }
            foreach net $lower {lappend nets $net; lappend owners down}
        }
        lassign [tiles::strap::channel $base [llength $nets] [expr {$c == 0}] [expr {$c == $count}]] \
            centres top
        set up([expr {$c - 1}]) {}
        set down($c) {}
        foreach net $nets owner $owners y $centres {
            lappend tracks $net $y
            if {$owner in {up both}} {dict set up([expr {$c - 1}]) $net $y}
            if {$owner in {down both}} {dict set down($c) $net $y}
        }
        if {$c < $count} {
            lappend leaf_y $top
            set base [expr {$top + $height}]
        } else {
            set base $top
        }
    }
    set right [expr {[llength [lindex $rows 0]] * $pitch}]

    # LEAVES AND DROPS
    set pins [dict get $leaf pins]
    set pins_top [dict get $leaf pins_top]
    set r 0
    foreach letters $rows y $leaf_y {
        set origin_y [expr {$y - $box_y}]
        foreach site [tiles::place::row $dev $letters $y] {
            lassign $site letter x
            set origin_x [expr {$x - $box_x}]
            foreach terminal {D G S} {
                switch -- $letter {
                    A {
                        tiles::strap::drop [dict get $pins_top $terminal] $origin_x $origin_y \
                            [dict get $up($r) [dict get $d nets A $terminal]]
                    }
                    B {
                        tiles::strap::drop [dict get $pins $terminal] $origin_x $origin_y \
                            [dict get $down($r) [dict get $d nets B $terminal]]
                    }
                    default {
                        tiles::strap::drop [dict get $pins_top $terminal] $origin_x $origin_y \
                            [dict get $up($r) $rail]
                        tiles::strap::drop [dict get $pins $terminal] $origin_x $origin_y \
                            [dict get $down($r) $rail]
                    }
                }
            }
        }
        incr r
    }

    # SPINES: A's own nets outermost on the left, B's on the right, shared nets between
    set ring [dict get $d ring]
    set order {}
    foreach net [lreverse $above] {
        if {$net ni $below} {lappend order $net}
    }
    foreach net $above {
        if {$net in $below && $net ne $rail} {lappend order $net}
    }
    foreach net $below {
        if {$net ni $above} {lappend order $net}
    }
    if {$ring eq "none"} {
        set order [concat [list $rail] $order [list $rail]]
    }
    set spine_x [expr {$right + $tiles::strap::spine_pitch / 2}]
    set spines {}
    foreach net $order {
        set ys [Centres $tracks $net]
        if {[llength $ys] > 1} {
            tiles::strap::spine $spine_x [lindex $ys 0] [lindex $ys end] $ys
            lappend spines $spine_x
            incr spine_x $tiles::strap::spine_pitch
        }
    }
    set end [expr {[llength $spines] ? [lindex $spines end] + $tiles::strap::spine_width / 2 : $right}]

    # MIDDLE FEED
    # The source, shared by both sides and outermost on each, has its pin on the middle line.
    set middle [expr {[lindex $above end] eq [lindex $below end] ? [lindex $above end] : ""}]
    set axis [expr {$base / 2}]
    set start 0
    set feed ""
    if {$middle ne "" && $count % 2} {
        set start [expr {-$tiles::strap::spine_pitch}]
        set feed [expr {$start / 2}]
        set ys [Centres $tracks $middle]
        tiles::strap::spine $feed [lindex $ys 0] [lindex $ys end] [concat $ys [list $axis]]
    }
    set content [list $start 0 $end $base]

    # RING
    lassign [tiles::ring::enclose $ring $content] hole outer
    set left [lindex $outer 0]

    # TRACKS AND PINS
    # A net that only A uses has its pin on its highest track and one that only B uses on its
    # lowest, so that A's pins mirror B's. Rail tracks run out to the ring, which ties them.
    set index 1
    foreach net $ports {
        set ys [Centres $tracks $net]
        if {$net eq $middle} {
            set pin_y $axis
            if {$feed eq "" && $axis ni $ys} {
                error "the middle channel has no $net track on the middle line at [tiles::grid::um $axis] um"
            }
        } elseif {$net in $above && $net ni $below} {
            set pin_y [lindex $ys end]
        } else {
            set pin_y [lindex $ys 0]
        }
        foreach y $ys {
            if {$y == $pin_y || $net eq $rail} {
                set x0 $left
            } elseif {$net eq $middle} {
                set x0 $start
            } else {
                set x0 0
            }
            tiles::strap::track $x0 $end $y
            if {$net eq $rail && $ring ne "none"} {
                tiles::ring::tie $ring $hole $y
            }
        }
        if {$net eq $middle && $feed ne ""} {
            tiles::strap::track $left [expr {$feed + $tiles::strap::spine_width / 2}] $pin_y
        }
        tiles::strap::pin $net $index $left $pin_y
        incr index
    }
    return $ports
}
