# Leaf geometry as the leaves' own property lines give it. Every length inside the library is an
# integer count of Magic's internal unit, 0.005 um.
namespace eval tiles::grid {
    variable leafdir [file join [file dirname [file dirname [file normalize [info script]]]] leaf]
    variable cache [dict create]
}

proc tiles::grid::units {value} {
    if {![string is double -strict $value]} {
        error "not a length: $value" {} {TILES GRID}
    }
    set units [expr {round($value * 200.0)}]
    if {abs($units - $value * 200.0) > 1e-6} {
        error "$value um is off the 0.005 um grid" {} {TILES GRID}
    }
    return $units
}

proc tiles::grid::um {units} {
    return [format %.3f [expr {$units / 200.0}]]
}

# Reads the << properties >> section of leaf/NAME.mag. FIXED_BBOX comes back in internal units.
proc tiles::grid::properties {name} {
    variable leafdir
    set path [file join $leafdir $name.mag]
    if {![file isfile $path]} {
        error "no leaf leaf/$name.mag" {} {TILES LEAF MISSING}
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Magic saves in lambda (0.01 um) unless a coordinate needs the finer grid, and then writes
    # "magscale 1 2". FIXED_BBOX is kept in the file's unit, so it is scaled here.
    set scale {1 1}
    set inside 0
    set found [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [list $numerator $denominator]
        }
        if {$line eq "<< properties >>"} {set inside 1; continue}
        if {[string match "<< *" $line]} {set inside 0; continue}
        if {$inside && [regexp {^string (\S+) (.*)$} $line -> key value]} {
            dict set found $key $value
        }
    }
    if {[dict exists $found FIXED_BBOX]} {
        lassign $scale numerator denominator
        set box {}
        foreach value [dict get $found FIXED_BBOX] {
            if {![string is integer -strict $value] || (2 * $numerator * $value) % $denominator} {
                error "leaf/$name.mag has a FIXED_BBOX off the internal grid" {} {TILES LEAF GARBLED}
            }
            lappend box [expr {2 * $numerator * $value / $denominator}]
        }
        dict set found FIXED_BBOX $box
    }
    return $found
}

proc tiles::grid::leaf {name} {
    variable cache
    if {[dict exists $cache $name]} {
        return [dict get $cache $name]
    }
    set found [properties $name]
    foreach key {kind pitch FIXED_BBOX} {
        if {![dict exists $found $key]} {
            error "leaf/$name.mag has no property $key" {} {TILES LEAF GARBLED}
        }
    }

    set leaf [dict create name $name kind [dict get $found kind]]
    foreach key {device w l tap shape supply} {
        if {[dict exists $found $key]} {dict set leaf $key [dict get $found $key]}
    }
    set pitch {}
    foreach value [dict get $found pitch] {lappend pitch [units $value]}
    dict set leaf pitch $pitch
    dict set leaf box [dict get $found FIXED_BBOX]
    foreach key {pins pins_top} {
        set pins [dict create]
        if {[dict exists $found $key]} {
            foreach {pin box} [dict get $found $key] {
                set corners {}
                foreach value $box {lappend corners [units $value]}
                dict set pins $pin $corners
            }
        }
        dict set leaf $key $pins
    }
    dict set cache $name $leaf
    return $leaf
}

# The view that the dict rules need: device, kind and unit size.
proc tiles::grid::unit {name} {
    set leaf [leaf $name]
    return [dict filter $leaf key device kind w l]
}
