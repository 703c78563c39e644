# Drawing helpers shared by the leaf scripts. Coordinates are in um and must lie on the
# 0.005 um grid; Magic's internal unit here is 0.005 um.

# A leaf is drawn and checked in build/leaf and moves into leaf/ only when it is clean, so a
# failed draw leaves the committed leaf as it was.
set leaf_folder [file dirname [file dirname [file normalize [info script]]]]
set leaf_work [file join [file dirname $leaf_folder] build leaf]

proc grid {value} {
    set units [expr {round($value * 200.0)}]
    if {abs($units - $value * 200.0) > 1e-6} {
        error "$value um is off the 0.005 um grid"
    }
    return $units
}

proc um {value} {
    return [format %.3f [expr {[grid $value] / 200.0}]]
}

# The extent of all paint, in internal units, which the leaf's DRC check covers.
proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
    lassign $::leaf_extent left bottom right top
    set ::leaf_extent [list [expr {min($left, [grid $x0])}] [expr {min($bottom, [grid $y0])}] \
        [expr {max($right, [grid $x1])}] [expr {max($top, [grid $y1])}]]
}

# As many mcons as fit at the least pitch of 0.36 um in a column from y0 to y1, 0.06 um in from
# both ends, each snapped to the grid.
proc mcon_column {x y0 y1} {
    set length [expr {$y1 - $y0 - 0.12 - 0.17}]
    set mcons [expr {int($length / 0.36) + 1}]
    set step [expr {$mcons > 1 ? $length / ($mcons - 1) : 0.0}]
    for {set i 0} {$i < $mcons} {incr i} {
        set y [expr {$y0 + 0.06 + $i * $step}]
        set y [expr {round($y * 200.0) / 200.0}]
        if {$mcons == 1} {set y [expr {($y0 + $y1 - 0.17) / 2.0}]}
        rect mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
}

# Magic goes on to its console after an error in the script it was started with, and then exits
# with status 0. Each draw script therefore runs its drawing through leaf_draw, which exits 1 on
# any error and prints the line "leaf NAME" only when leaf/NAME.mag was saved clean.
proc leaf_draw {name script} {
    set ::leaf_saved ""
    if {[catch {uplevel #0 $script} message]} {
        regsub "^leaf $name: " $message {} message
        puts stderr "leaf $name: leaf/draw/$name.tcl: [string trim $script]: $message"
        exit 1
    }
    if {$::leaf_saved ne $name} {
        puts stderr "leaf $name: leaf/draw/$name.tcl: the script did not reach leaf_end, nothing saved"
        exit 1
    }
    puts "leaf $name"
    quit -noprompt
}

proc leaf_begin {name} {
    file mkdir $::leaf_work
    cd $::leaf_work
    file delete $name.mag
    set ::leaf_extent {Inf Inf -Inf -Inf}
    drc off
    units internal
    snap internal
    load $name -silent
    select top cell
    erase *
}

proc leaf_end {name bbox properties} {
    foreach {key value} $properties {
        property $key $value
    }
    property generator "leaf/draw/$name.tcl"
    lassign $bbox x0 y0 x1 y1
    property FIXED_BBOX "[grid $x0] [grid $y0] [grid $x1] [grid $y1]"
    save $name
    leaf_stamp $name

    # The check runs after the save, so that its error tiles never reach the file. It covers all
    # paint and 1 um around it, because a check of the fixed box misses what lies beyond it, such
    # as an n-tap piece's well.
    drc on
    drc style drc(full)
    lassign $::leaf_extent left bottom right top
    box values [expr {$left - 200}] [expr {$bottom - 200}] [expr {$right + 200}] [expr {$top + 200}]
    drc check
    drc catchup
    units microns
    # A leaf has no tap of its own, so the latch-up distance rules (LU.*) and the well-tap rule
    # (nwell.4) are left to the tiled cell, whose ring supplies the tap and which signoff checks.
    set faults 0
    foreach {rule boxes} [drc listall why] {
        if {[string match "*(LU.*" $rule] || [string match "*(nwell.4)*" $rule]} continue
        puts stderr "leaf $name: leaf/draw/$name.tcl: DRC $rule, [llength $boxes] area(s), the first at [lindex $boxes 0] um"
        incr faults
    }
    if {$faults} {
        error "DRC found $faults rule(s) broken, so leaf/$name.mag is left as it was"
    }

    file rename -force $name.mag [file join $::leaf_folder $name.mag]
    set ::leaf_saved $name
}

# Magic writes the wall-clock time and its pending-check area into every .mag. A fixed stamp (not
# 0, which Magic reports as unset) and no check area keep the committed leaves byte-for-byte reproducible.
proc leaf_stamp {name} {
    set channel [open $name.mag r]
    set text [read $channel]
    close $channel
    regsub -line {^timestamp [0-9]+$} $text {timestamp 1} text
    regsub {<< checkpaint >>\n(rect [-0-9 ]+\n)+} $text {} text
    set channel [open $name.mag w]
    puts -nonewline $channel $text
    close $channel
}
