# Common-centroid pair: rows of unit fingers with dummies at both ends and in every empty site,
# and the ring. A's fingers connect upwards to tracks above their row and B's downwards to tracks
# below it, in the same order away from the leaves, so that every A connection is the mirror
# image of a B connection. A channel between two rows holds the upper row's B tracks and the lower
# row's A tracks about one shared rail track. All tracks span the same length, and met3 spines
# right of the rows join each net's tracks across the channels.
namespace eval tiles::prim {}

# The nets of one device's side of a row, nearest the leaves first, and the rail last.
proc tiles::prim::Side {d letter rail} {
    set nets {}
    foreach terminal {D G S} {
        set net [dict get $d nets $letter $terminal]
        if {$net ni $nets} {lappend nets $net}
    }
    if {$rail ni $nets} {lappend nets $rail}
    return $nets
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
            if {[llength $nets] && [lindex $nets end] eq $rail && [lindex $lower 0] eq $rail} {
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
        set ys [lsort -integer [lmap {name y} $tracks {expr {$name eq $net ? $y : [continue]}}]]
        if {[llength $ys] > 1} {
            tiles::strap::spine $spine_x [lindex $ys 0] [lindex $ys end] $ys
            lappend spines $spine_x
            incr spine_x $tiles::strap::spine_pitch
        }
    }
    set end [expr {[llength $spines] ? [lindex $spines end] + $tiles::strap::spine_width / 2 : $right}]
    set content [list 0 0 $end $base]

    # RING
    if {$ring eq "none"} {
        set outer $content
    } else {
        set hole [tiles::ring::hole $ring $content 80]
        set outer [tiles::ring::draw $ring $hole]
    }
    set left [lindex $outer 0]

    # TRACKS AND PINS
    # Each net's pin is its highest track where only A uses the net and its lowest otherwise, so
    # that A's pins mirror B's. Rail tracks run out to the ring, which ties them.
    set index 1
    foreach net $ports {
        set ys [lsort -integer [lmap {name y} $tracks {expr {$name eq $net ? $y : [continue]}}]]
        set pin_y [expr {$net in $above && $net ni $below ? [lindex $ys end] : [lindex $ys 0]}]
        foreach y $ys {
            set x0 [expr {$y == $pin_y || $net eq $rail ? $left : 0}]
            tiles::strap::track $x0 $end $y
            if {$net eq $rail && $ring ne "none"} {
                tiles::ring::tie $ring $hole $y
            }
        }
        tiles::strap::pin $net $index $left $pin_y
        incr index
    }
    return $ports
}
