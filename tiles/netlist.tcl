# The intended netlist, written from the dict alone: it shares no code with the placement, so
# that LVS compares two descriptions made apart.
namespace eval tiles::netlist {}

# Drains, then gates, then sources, device by device, and the ring's supply last. A current DAC
# has its reference, outputs, bit gates and source in a fixed order.
proc tiles::netlist::ports {d} {
    if {[dict get $d prim] eq "caparray"} {
        return [concat [list [dict get $d top]] [dict get $d bottom] [list [tiles::dict::rail $d]]]
    }
    set ports {}
    if {[dict get $d prim] eq "idac"} {
        set bits [dict get $d bits]
        set ports {G OUT OUTB}
        foreach prefix {B BN} {
            for {set k 0} {$k < $bits} {incr k} {lappend ports $prefix$k}
        }
        lappend ports S
    } elseif {[dict get $d prim] ne "ring"} {
        foreach terminal {D G S} {
            foreach letter [tiles::dict::devices $d] {
                set net [dict get $d nets $letter $terminal]
                if {$net ni $ports} {lappend ports $net}
            }
        }
    }
    set rail [tiles::dict::rail $d]
    if {$rail ni $ports} {lappend ports $rail}
    return $ports
}

proc tiles::netlist::number {value} {
    return [format %g $value]
}

# The model and size of the leaf given under key dev, as an instance ends.
proc tiles::netlist::device {d {dev dev} {w w} {l l}} {
    set model [dict get [tiles::grid::unit [dict get $d $dev]] device]
    return "$model w=[number [dict get $d $w]] l=[number [dict get $d $l]]"
}

# Dummies of the rows of a pattern, numbered on from first: both row ends, and every empty site.
proc tiles::netlist::dummies {d pattern device {first 0}} {
    set rail [tiles::dict::rail $d]
    set rows [tiles::pattern::rows $pattern]
    set gaps [regexp -all {\.} [join $rows ""]]
    set count [expr {2 * [dict get $d dummies] * [llength $rows] + $gaps}]
    set lines {}
    for {set i $first} {$i < $first + $count} {incr i} {
        lappend lines "XDUMMY$i $rail $rail $rail $rail $device"
    }
    return $lines
}

proc tiles::netlist::ccpair {d} {
    set name [dict get $d name]
    set rail [tiles::dict::rail $d]
    set device [device $d]

    set lines [list ".subckt $name [join [ports $d] { }]"]
    set counts [tiles::pattern::counts [dict get $d pattern]]
    foreach letter [tiles::dict::devices $d] {
        set nets [dict get $d nets $letter]
        for {set i 0} {$i < [dict get $counts $letter]} {incr i} {
            lappend lines "X$letter$i [dict get $nets D] [dict get $nets G] [dict get $nets S] $rail $device"
        }
    }
    lappend lines {*}[dummies $d [dict get $d pattern] $device] ".ends"
    return $lines
}

# A mirror is written as a pair is: one instance a finger of every device, then the dummies.
proc tiles::netlist::mirror {d} {
    ccpair $d
}

# The reference, the cells of each bit, the on and off switches of each bit, and the dummies of
# the cell rows and of the switch rows. The counts come from fingers and bits, not the patterns.
proc tiles::netlist::idac {d} {
    set rail [tiles::dict::rail $d]
    set fingers [dict get $d fingers]
    set cell [device $d]
    set switch [device $d switch switch_w switch_l]

    set lines [list ".subckt [dict get $d name] [join [ports $d] { }]"]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend lines "XREF$i G G S $rail $cell"
    }
    for {set k 0} {$k < [dict get $d bits]} {incr k} {
        for {set i 0} {$i < $fingers << $k} {incr i} {
            lappend lines "XCELL${k}_$i C$k G S $rail $cell"
        }
    }
    set k 0
    foreach count [dict get $d switch_fingers] {
        for {set i 0} {$i < $count} {incr i} {
            lappend lines "XON${k}_$i OUT B$k C$k $rail $switch" "XOFF${k}_$i OUTB BN$k C$k $rail $switch"
        }
        incr k
    }
    set cells [dummies $d [dict get $d pattern] $cell]
    lappend lines {*}$cells {*}[dummies $d [dict get $d switch_pattern] $switch [llength $cells]] ".ends"
    return $lines
}

# One capacitor a unit, top plate first, and one a dummy with both plates on the supply: the
# dummy ring around the pattern, whose rows carry the dummy columns on both sides.
proc tiles::netlist::caparray {d} {
    set rail [tiles::dict::rail $d]
    set tail [device $d]

    set lines [list ".subckt [dict get $d name] [join [ports $d] { }]"]
    set counts [tiles::pattern::counts [dict get $d pattern]]
    set k 0
    foreach net [dict get $d bottom] {
        set letter [tiles::pattern::Letter $k]
        for {set i 0} {$i < [dict get $counts $letter]} {incr i} {
            lappend lines "XC$letter$i [dict get $d top] $net $tail"
        }
        incr k
    }

    set rows [tiles::pattern::rows [dict get $d pattern]]
    set ring [dict get $d dummies]
    set width [expr {[string length [lindex $rows 0]] + 2 * $ring}]
    set height [expr {[llength $rows] + 2 * $ring}]
    set dummies [expr {$width * $height - [string length [join $rows ""]]}]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend lines "XDUMMY$i $rail $rail $tail"
    }
    lappend lines ".ends"
    return $lines
}

proc tiles::netlist::ring {d} {
    return [list ".subckt [dict get $d name] [tiles::dict::rail $d]" ".ends"]
}

proc tiles::netlist::write {d path} {
    set name [dict get $d name]
    set channel [open $path w]
    puts $channel "* $name: intended netlist, generated by tiles/netlist.tcl from cells/$name.tcl"
    puts $channel [join [[dict get $d prim] $d] \n]
    close $channel
}
