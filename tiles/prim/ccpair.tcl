# Common-centroid pair: rows of unit fingers with dummies at both ends, a met2 track for every
# net under each row, met3 spines for nets that more than one row uses, and the ring.
namespace eval tiles::prim {}

proc tiles::prim::ccpair {d} {
    set dev [dict get $d dev]
    set leaf [tiles::grid::leaf $dev]
    lassign [dict get $leaf pitch] pitch height
    lassign [dict get $leaf box] box_x box_y
    set pins [dict get $leaf pins]
    set rail [tiles::dict::rail $d]
    set ports [tiles::netlist::ports $d]

    # ROWS: tracks, leaves and drops
    set base 0
    set right 0
    set tracks {}
    foreach letters [tiles::place::sites $d] {
        set used {}
        foreach letter $letters {
            if {$letter eq "*"} {
                lappend used $rail
            } elseif {$letter ne "."} {
                lappend used {*}[dict values [dict get $d nets $letter]]
            }
        }
        set row_nets {}
        foreach net $ports {
            if {$net in $used} {lappend row_nets $net}
        }
        lassign [tiles::strap::layout $base [llength $row_nets]] centres leaf_y
        set track_y [dict create]
        foreach net $row_nets y $centres {
            dict set track_y $net $y
            dict lappend tracks $net $y
        }

        set origin_y [expr {$leaf_y - $box_y}]
        foreach site [tiles::place::row $dev $letters $leaf_y] {
            lassign $site letter x
            set origin_x [expr {$x - $box_x}]
            foreach terminal {D G S} {
                set net [expr {$letter eq "*" ? $rail : [dict get $d nets $letter $terminal]}]
                tiles::strap::drop [dict get $pins $terminal] $origin_x $origin_y [dict get $track_y $net]
            }
        }
        set right [expr {max($right, [llength $letters] * $pitch)}]
        set base [expr {$leaf_y + $height}]
    }

    # SPINES
    set ends [dict create]
    set spine_x [expr {$right + $tiles::strap::spine_pitch / 2}]
    foreach net $ports {
        set ys [lsort -integer [dict get $tracks $net]]
        if {[llength $ys] > 1} {
            tiles::strap::spine $spine_x [lindex $ys 0] [lindex $ys end] $ys
            dict set ends $net [expr {$spine_x + $tiles::strap::spine_width / 2}]
            incr spine_x $tiles::strap::spine_pitch
        } else {
            dict set ends $net $right
        }
    }
    set content [list 0 0 [expr {$spine_x - $tiles::strap::spine_pitch / 2}] $base]

    # RING
    set tap [dict get $d ring]
    if {$tap eq "none"} {
        set outer $content
    } else {
        set hole [tiles::ring::hole $tap $content 80]
        set outer [tiles::ring::draw $tap $hole]
    }
    set left [lindex $outer 0]

    # TRACKS AND PINS: the lowest track of each net runs out to the left edge as its pin
    set index 1
    foreach net $ports {
        set ys [lsort -integer [dict get $tracks $net]]
        foreach y $ys {
            set x0 [expr {$y == [lindex $ys 0] ? $left : 0}]
            tiles::strap::track $x0 [dict get $ends $net] $y
        }
        tiles::strap::pin $net $index $left [lindex $ys 0]
        if {$net eq $rail && $tap ne "none"} {
            tiles::ring::tie $tap $hole [lindex $ys 0]
        }
        incr index
    }
    return $ports
}
