# Drawing helpers shared by the leaf scripts. Coordinates are in um and must lie on the
# 0.005 um grid; Magic's internal unit here is 0.005 um.

proc grid {value} {
    set units [expr {round($value * 200.0)}]
    if {abs($units - $value * 200.0) > 1e-6} {
        error "leaf: $value um is off the 0.005 um grid"
    }
    return $units
}

proc um {value} {
    return [format %.3f [expr {[grid $value] / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc leaf_begin {name} {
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

    # The check runs after the save, so that its error tiles never reach the file.
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    # A leaf has no tap of its own, so the latch-up distance rules (LU.*) and the well-tap rule
    # (nwell.4) are left to the tiled cell, whose ring supplies the tap and which signoff checks.
    set faults {}
    foreach {rule boxes} [drc listall why] {
        if {![string match "*(LU.*" $rule] && ![string match "*(nwell.4)*" $rule]} {lappend faults $rule [lrange $boxes 0 3]}
    }
    if {[llength $faults]} {
        foreach {rule boxes} $faults {puts stderr "leaf $name: $rule: $boxes"}
        file delete $name.mag
        quit -noprompt
        exit 1
    }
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
