namespace eval tiles::prim {}
namespace eval tiles::prim::cap {
    variable below 130          ;# plate edge to the channel's highest track
    variable above 280          ;# channel's lowest track to the plate below: 1.2 um and the tab's end
    variable plates 240         ;# least met3 spacing to a bottom plate (capm.2b)
    variable widen 400          ;# extra width of the gap that holds the top-plate spine
    variable strap 200          ;# met4 strap and spine width
    variable via3 64            ;# drawn via3, cut and enclosure
    variable link 90            ;# met4 from a dummy's pad to its via3
    variable tie 40             ;# a dummy's via3 below its plate, 0.14 um clear of capm
    variable rise 80            ;# the drop's via3 above its via2
    variable landing 100        ;# met3 of the drop
    variable margin 40
}

# Sites of the whole array, rows bottom to top: the pattern rows with their dummy columns, and
# whole rows of dummies below and above.
proc tiles::prim::CapSites {d} {
    set rows [tiles::place::sites $d]
    set blank [lrepeat [llength [lindex $rows 0]] *]
    set ring [lrepeat [dict get $d dummies] $blank]
    return [concat $ring $rows $ring]
}

proc tiles::prim::caparray {d} {
    set dev [dict get $d dev]
    set leaf [tiles::grid::leaf $dev]
    lassign [dict get $leaf pitch] pitch height
    lassign [dict get $leaf box] box_x box_y
    lassign [dict get $leaf pins T] pad_x0 pad_y0 pad_x1 pad_y1
    set tab [dict get $leaf pins B]
    lassign $tab tab_x0 - tab_x1
    set rail [tiles::dict::rail $d]
    set top [dict get $d top]
    set ports [tiles::netlist::ports $d]
    set rows [CapSites $d]
    set ring_width [dict get $d dummies]

    set nets [dict create * $rail]
    set k 0
    foreach net [dict get $d bottom] {
        dict set nets [tiles::pattern::Letter $k] $net
        incr k
    }

    # COLUMNS
    # The gap after the left dummy columns is widened for the top-plate spine.
    set columns {}
    for {set c 0} {$c < [llength [lindex $rows 0]]} {incr c} {
        lappend columns [expr {$c * $pitch + ($c >= $ring_width ? $cap::widen : 0)}]
    }
    set first [lindex $columns $ring_width]
    set spine_x [expr {([lindex $columns $ring_width-1] + $pitch + $first) / 2}]
    set last [expr {[lindex $columns end-$ring_width] + $pitch}]
    set right [expr {[lindex $columns end] + $pitch}]

    # CHANNELS AND ROWS, bottom to top
    # Channel r lies below row r and holds a track for each net of that row, the supply nearest
    # the plates. The first channel also holds the top plate's track, far enough below the row
    # that the drop's met3 keeps its distance from the plates.
    set top_y [expr {$cap::margin + $tiles::strap::track_width / 2 + 10}]
    set drop [list [expr {$spine_x - $cap::landing / 2}] [expr {$top_y - $cap::landing / 2 + 10}] \
        [expr {$spine_x + $cap::landing / 2}] [expr {$top_y + $cap::rise + $cap::landing / 2 - 5}]]
    set tracks [list $top $top_y]
    set row_y {}
    set base 0
    set r 0
    foreach letters $rows {
        set row_nets [list $rail]
        foreach letter [lsort -unique $letters] {
            if {$letter ne "*"} {lappend row_nets [dict get $nets $letter]}
        }
        if {$r == 0} {
            set y [expr {max($top_y + $tiles::strap::track_pitch,
                [lindex $drop 3] + $cap::plates - $cap::below)}]
        } else {
            set y [expr {$base + $cap::above}]
        }
        foreach net [lreverse $row_nets] {
            lappend tracks $net $y
            dict set track_of $r $net $y
            incr y $tiles::strap::track_pitch
        }
        lappend row_y [expr {$y - $tiles::strap::track_pitch + $cap::below}]
        set base [expr {[lindex $row_y end] + $height}]
        incr r
    }

    # UNITS AND TABS
    set r 0
    foreach letters $rows y $row_y {
        set origin_y [expr {$y - $box_y}]
        foreach letter $letters x $columns {
            tiles::place::leaf $dev $x $y
            set origin_x [expr {$x - $box_x}]
            set net [dict get $nets $letter]
            tiles::strap::drop $tab $origin_x $origin_y [dict get $track_of $r $net] metal3 via2
            # A dummy's top plate is tied by a via3 to its own tab, so both plates sit on the supply.
            if {$letter eq "*"} {
                set middle [expr {$origin_x + ($tab_x0 + $tab_x1) / 2}]
                set tie_y [expr {$y - $cap::tie}]
                tiles::strap::via via3 $cap::via3 $middle $tie_y
                tiles::place::rect metal4 [expr {$middle - $cap::link / 2}] \
                    [expr {$tie_y - $cap::link / 2}] [expr {$middle + $cap::link / 2}] \
                    [expr {$origin_y + $pad_y0}]
            }
        }
        incr r
    }

    # TOP PLATE
    # Top plates are joined on met4 alone, by a strap through each pattern row and a spine in the
    # widened gap, which runs down to the top plate's track below the array. This metal crosses
    # bottom-plate wires only at the pin tracks and covers the same area of every unit's plate, so
    # that its extracted coupling to each bottom plate follows the weights. Each strap therefore
    # reaches the middle of the gap right of its row's last unit.
    set half [expr {$cap::strap / 2}]
    set strap_y {}
    set pattern_rows [llength [dict get $d pattern]]
    for {set r $ring_width} {$r < $ring_width + $pattern_rows} {incr r} {
        set y [expr {[lindex $row_y $r] - $box_y + ($pad_y0 + $pad_y1) / 2}]
        lappend strap_y $y
        tiles::place::rect metal4 [expr {$spine_x - $half}] [expr {$y - $half}] $last [expr {$y + $half}]
    }
    set via3_y [expr {$top_y + $cap::rise}]
    tiles::place::rect metal4 [expr {$spine_x - $half}] [expr {$via3_y - $cap::link / 2}] \
        [expr {$spine_x + $half}] [expr {[lindex $strap_y end] + $half}]
    tiles::place::rect metal3 {*}$drop
    tiles::strap::via via2 $tiles::strap::via2 $spine_x $top_y
    tiles::strap::via via3 $cap::via3 $spine_x $via3_y

    # SPINES right of the array, clear of the last plates
    set spine [expr {$right + $cap::plates / 2 + $tiles::strap::spine_width / 2}]
    set end $right
    foreach net [dict get $d bottom] {
        set ys [Centres $tracks $net]
        if {[llength $ys] > 1} {
            tiles::strap::spine $spine [lindex $ys 0] [lindex $ys end] $ys
            set end [expr {$spine + $tiles::strap::spine_width / 2}]
            incr spine $tiles::strap::spine_pitch
        }
    }

    # RING
    set hole [tiles::ring::hole ptap [list 0 0 $end [expr {$base + $cap::margin}]] 80]
    set left [lindex [tiles::ring::draw ptap $hole] 0]

    # TRACKS AND PINS
    # Each net's pin is on its lowest track. Only the pin tracks and the supply's cross under the
    # top-plate spine to the left edge, and the supply's are tied to the ring there.
    set index 1
    foreach net $ports {
        set ys [Centres $tracks $net]
        foreach y $ys {
            if {$net eq $top} {
                tiles::strap::track $left [lindex $drop 2] $y
            } elseif {$y == [lindex $ys 0] || $net eq $rail} {
                tiles::strap::track $left $end $y
            } else {
                tiles::strap::track $first $end $y
            }
            if {$net eq $rail} {
                tiles::ring::tie ptap $hole $y
            }
        }
        tiles::strap::pin $net $index $left [lindex $ys 0]
        incr index
    }
    return $ports
}
