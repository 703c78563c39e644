# Arrays of rows that share one gate net and one source net, drawn for the mirror and the DAC.
namespace eval tiles::array {}

# Letters of the active sites of a row, in alphabetical order.
proc tiles::array::Letters {row} {
    lsort -unique [lsearch -all -inline -regexp [dict get $row sites] {^[A-Z]$}]
}

# The nets of one side of a row, nearest the leaves first. The drain side lists drains, then
# sources; the gate side the rail, which the dummies use, then the gates.
proc tiles::array::Side {row side rail} {
    set nets [expr {$side eq "gate" ? [list $rail] : {}}]
    set terminals [expr {$side eq "gate" ? {G} : {D S}}]
    foreach terminal $terminals {
        foreach letter [Letters $row] {
            set net [dict get $row nets $letter $terminal]
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# Rows face down and up in turn: row r faces down when r is even, and takes its drains and
# sources to the channel below and its gates to the channel above. A channel then holds either
# drain and source tracks or gate tracks, and the reference's drain reaches the gate net on a
# drain track, so that no gate track carries current. Returns the side that row r shows to the
# channel above it or below it.
proc tiles::array::Facing {r direction} {
    set down [expr {$r % 2 == 0}]
    expr {($direction eq "below") == $down ? "drain" : "gate"}
}

# The lanes of channel c between rows c-1 and c, bottom to top, as net, width and owner: up for
# the row below, down for the row above, both for a shared track, spur for a tap spur and "" for
# an empty slot. Two rows share the outermost drain-side track, which is two slots wide. A gate
# channel has a tap spur of the ring between its rows' tracks instead, so that no finger lies
# more than a channel away from a tap.
proc tiles::array::Channel {rows c rail feed spur} {
    set lower {}
    set upper {}
    if {$c > 0} {
        set lower [Side [lindex $rows $c-1] [Facing [expr {$c - 1}] above] $rail]
    }
    if {$c < [llength $rows]} {
        set upper [Side [lindex $rows $c] [Facing $c below] $rail]
    }
    set single [tiles::strap::width 1]
    set double [tiles::strap::width 2]
    set outer [list [lindex $lower end] [lindex $upper end]]

    set lanes {}
    foreach net [lrange $lower 0 end-1] {
        lappend lanes [list $net $single up]
    }
    if {[llength $lower] && [llength $upper] && [Facing $c below] eq "gate"} {
        lappend lanes [list [lindex $lower end] $single up] [list "" $spur spur] \
            [list [lindex $upper end] $single down]
    } elseif {[llength $lower] && [lindex $outer 0] eq [lindex $outer 1]} {
        lappend lanes [list [lindex $lower end] $double both]
    } else {
        # Different outer nets are kept a slot apart, because the rows' columns need not line up.
        if {[llength $lower]} {
            lappend lanes [list [lindex $lower end] [expr {[lindex $lower end] eq $feed ? $double : $single}] up]
        }
        if {[llength $lower] && [llength $upper]} {
            lappend lanes [list "" $single ""]
        }
        if {[llength $upper]} {
            lappend lanes [list [lindex $upper end] [expr {[lindex $upper end] eq $feed ? $double : $single}] down]
        }
    }
    foreach net [lreverse [lrange $upper 0 end-1]] {
        lappend lanes [list $net $single down]
    }
    return $lanes
}

# Draws the rows, given bottom to top as dicts of leaf, sites and the nets of each letter, with
# their straps, the source feed, the ring and the pins of ports in order. Returns the ports.
proc tiles::array::draw {rows ports rail ring feed} {
    set count [llength $rows]
    set spur [tiles::strap::width 1]
    if {$ring ne "none"} {
        lassign [dict get [tiles::grid::leaf [dict get $tiles::ring::side $ring]] pitch] - spur
    }

    # WIDTHS: every row centred on the widest
    set widths {}
    foreach row $rows {
        lassign [dict get [tiles::grid::leaf [dict get $row leaf]] pitch] pitch
        lappend widths [expr {[llength [dict get $row sites]] * $pitch}]
    }
    set right [tcl::mathfunc::max {*}$widths]
    if {[lsearch -not -all [lmap width $widths {expr {($right - $width) % 2}}] 0] ne ""} {
        error "rows of widths [lmap width $widths {tiles::grid::um $width}] um cannot share a centre on the grid"
    }
    set centre [expr {$right / 2}]

    # CHANNELS
    # Each channel is laid out from 0 first. A channel and its image about the middle line then get
    # the greater of their heights, with the tracks centred in it, so that a pattern whose rows hold
    # the same count of each letter at the same distance from the middle keeps its centroids in y.
    set layouts {}
    set heights {}
    for {set c 0} {$c <= $count} {incr c} {
        set lanes [Channel $rows $c $rail $feed $spur]
        lassign [tiles::strap::lanes 0 [lmap lane $lanes {lindex $lane 1}] [expr {$c == 0}] \
            [expr {$c == $count}]] centres top
        lappend layouts [list $lanes $centres]
        lappend heights $top
    }
    set pads {}
    for {set c 0} {$c <= $count} {incr c} {
        set image [lindex $heights [expr {$count - $c}]]
        lappend pads [expr {max(0, $image - [lindex $heights $c])}]
    }

    # ROWS AND TRACKS, bottom to top
    # up($r) and down($r) map each net of row r's two sides to its track's centre.
    set tracks {}
    set sized {}
    set drains {}
    set spurs {}
    set leaf_y {}
    set base 0
    for {set c 0} {$c <= $count} {incr c} {
        lassign [lindex $layouts $c] lanes centres
        set shift [expr {$base + [lindex $pads $c] / 2}]
        set up([expr {$c - 1}]) {}
        set down($c) {}
        foreach lane $lanes y $centres {
            lassign $lane net width owner
            set y [expr {$y + $shift}]
            if {$owner eq "spur"} {
                lappend spurs [expr {$y - $width / 2}]
            }
            if {$net eq ""} continue
            lappend tracks $net $y
            dict set sized $y $width
            if {$c % 2 == 0} {dict set drains $y 1}
            if {$owner in {up both}} {dict set up([expr {$c - 1}]) $net $y}
            if {$owner in {down both}} {dict set down($c) $net $y}
        }
        set base [expr {$base + [lindex $heights $c] + [lindex $pads $c]}]
        if {$c < $count} {
            lappend leaf_y $base
            lassign [dict get [tiles::grid::leaf [dict get [lindex $rows $c] leaf]] pitch] - height
            incr base $height
        }
    }
    set axis [expr {$base / 2}]

    # LEAVES AND DROPS
    # An active finger takes its drain and source to the side that its row faces and its gate to
    # the other. A dummy takes all three to the rail on the gate side.
    set r 0
    foreach row $rows y $leaf_y width $widths {
        set dev [dict get $row leaf]
        set leaf [tiles::grid::leaf $dev]
        lassign [dict get $leaf box] box_x box_y
        set origin_y [expr {$y - $box_y}]
        set gate_side [expr {[Facing $r below] eq "gate" ? "below" : "above"}]
        set x [expr {($right - $width) / 2}]
        foreach site [tiles::place::row $dev [dict get $row sites] $y $x] {
            lassign $site letter x
            set origin_x [expr {$x - $box_x}]
            foreach terminal {D G S} {
                if {[regexp {^[A-Z]$} $letter]} {
                    set net [dict get $row nets $letter $terminal]
                    set side [expr {($terminal eq "G") == ($gate_side eq "below") ? "below" : "above"}]
                } else {
                    set net $rail
                    set side $gate_side
                }
                if {$side eq "below"} {
                    set track_y [dict get $down($r) $net]
                    set pin [dict get $leaf pins $terminal]
                } else {
                    set track_y [dict get $up($r) $net]
                    set pin [dict get $leaf pins_top $terminal]
                }
                tiles::strap::drop $pin $origin_x $origin_y $track_y
            }
        }
        incr r
    }

    # SPINES: ports in order, then inner nets
    set spine_x [expr {$right + $tiles::strap::spine_pitch / 2}]
    set end $right
    set inner [lmap {net y} $tracks {expr {$net in $ports ? [continue] : $net}}]
    foreach net [concat $ports [lsort -unique $inner]] {
        if {$net eq $feed || ($net eq $rail && $ring ne "none")} continue
        set ys [tiles::prim::Centres $tracks $net]
        if {[llength $ys] > 1} {
            tiles::strap::spine $spine_x [lindex $ys 0] [lindex $ys end] $ys
            set end [expr {$spine_x + $tiles::strap::spine_width / 2}]
            incr spine_x $tiles::strap::spine_pitch
        }
    }

    # SOURCE FEED
    # A wide met3 spine at the array's centre joins the source tracks, and a met3 bar on the middle
    # line brings the pin's current to it. The bar crosses no via on its way, so every source track
    # takes its current at its middle, and the drops to its left and right are alike. The whole
    # current passes the via at the pin, which is two cuts tall.
    set start [expr {-$tiles::strap::spine_pitch}]
    set feed_x [expr {$start / 2}]
    set wide [expr {2 * $tiles::strap::spine_width}]
    set half [expr {$wide / 2}]
    set stub [tiles::strap::width 2]
    set cut [expr {$tiles::strap::via2 / 2}]
    set cuts 68                  ;# half of 0.68 um, two cuts 0.2 um apart with their borders
    set ys [tiles::prim::Centres $tracks $feed]
    set low [tcl::mathfunc::min $axis {*}$ys]
    set high [tcl::mathfunc::max $axis {*}$ys]
    tiles::strap::spine $centre $low $high $ys $wide
    tiles::place::rect metal3 [expr {$feed_x - $tiles::strap::spine_width / 2}] [expr {$axis - $half}] \
        $centre [expr {$axis + $half}]
    tiles::place::rect via2 [expr {$feed_x - $cut}] [expr {$axis - $cuts}] [expr {$feed_x + $cut}] \
        [expr {$axis + $cuts}]
    set content [list $start 0 $end $base]

    # RING
    lassign [tiles::ring::enclose $ring $content] hole outer
    if {$ring ne "none"} {
        foreach y $spurs {
            tiles::ring::spur $ring $hole $y $right
        }
    }
    set left [lindex $outer 0]

    # TRACKS, PINS AND LABELS
    # A net's pin lies on its lowest drain or source track, or else on its lowest track, and that
    # track runs out to the left edge. Rail tracks run out to the ring, which ties them. An inner
    # net (the DAC's C0 to C4) takes a plain label on its lowest track, so that the layout checks
    # name it.
    set pins [dict create $feed $axis]
    foreach net $ports {
        if {$net eq $feed} continue
        set ys [tiles::prim::Centres $tracks $net]
        set carrying [lmap y $ys {expr {[dict exists $drains $y] ? $y : [continue]}}]
        dict set pins $net [lindex [expr {[llength $carrying] ? $carrying : $ys}] 0]
    }
    foreach {net y} $tracks {
        set tied [expr {$net eq $rail && $ring ne "none"}]
        set outward [expr {$net ne $feed && [dict exists $pins $net] && [dict get $pins $net] == $y}]
        tiles::strap::track [expr {$tied || $outward ? $left : 0}] $end $y [dict get $sized $y]
        if {$tied} {
            tiles::ring::tie $ring $hole $y
        }
    }
    tiles::strap::track $left [expr {$feed_x + $tiles::strap::spine_width / 2}] $axis $stub
    foreach net [lsort -unique $inner] {
        tiles::strap::name $net 0 [lindex [tiles::prim::Centres $tracks $net] 0]
    }
    set index 1
    foreach net $ports {
        tiles::strap::pin $net $index $left [dict get $pins $net]
        incr index
    }
    return $ports
}
