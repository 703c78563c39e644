# Device leaves extracted on their own by Magic, against their property lines.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]
set cases [file join $root tests cases leaf]
set scratch [file join $root build test leaf]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root tiles grid.tcl]

# Every device leaf of leaf/ is checked here, so a new one needs a line. The MIM unit, which has
# no ports and so no subcircuit line of its own, is extracted by tests/caparray.test.
set device_leaves {nlvt_u plvt_u nlvt_l4 nlvt_w4 plvt_w4 nnvt_u rxh_u}

# PROPERTIES
# The property lines of any .mag, read by the library's own reader.
proc properties {path} {
    if {![file isfile $path]} {
        error "no leaf $path"
    }
    set saved $tiles::grid::leafdir
    set tiles::grid::leafdir [file dirname $path]
    try {
        return [tiles::grid::properties [file rootname [file tail $path]]]
    } finally {
        set tiles::grid::leafdir $saved
    }
}

# EXTRACTION
# The devices of the netlist that ext2spice writes for the leaf alone, each as its model and a
# dict of its parameters. A line that is no comment, subcircuit line or X device fails.
proc extract {path} {
    global scratch rcfile
    set name [file rootname [file tail $path]]
    set work [file join $scratch $name]
    file delete -force $work
    file mkdir $work
    file copy $path $work
    set script [file join $work run.tcl]
    set channel [open $script w]
    puts $channel [format {
        cd %s
        load %s -silent
        extract path .
        extract all
        ext2spice lvs
        ext2spice
        puts "leaf test: extracted"
        quit -noprompt
    } [list $work] $name]
    close $channel
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output
    if {[string first "leaf test: extracted" $output] < 0} {
        error "extraction of $name did not end: $output"
    }
    set netlist [file join $work $name.spice]
    if {![file isfile $netlist]} {
        error "Magic wrote no netlist for $name"
    }
    return [devices $name [extfile::slurp $netlist]]
}

proc devices {name text} {
    # Continuation lines are joined first.
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "$name.spice begins with a continuation line"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set devices {}
    set frame {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {$line eq ".subckt $name" || $line eq ".ends"} {
            lappend frame $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $words *=*]
        if {$first < 0} {set first [llength $words]}
        set parameters [lrange $words $first end]
        if {[string index $line 0] ne "X" || $first < 4 || [lsearch -not -regexp $parameters {^\w+=\S+$}] >= 0} {
            error "unparsed line of $name.spice: $line"
        }
        set values {}
        foreach pair $parameters {
            lassign [split $pair =] key value
            dict set values $key $value
        }
        lappend devices [list [lindex $words $first-1] $values]
    }
    if {$frame ne [list ".subckt $name" .ends]} {
        error "$name.spice is not one subcircuit of $name: [join $frame {, }]"
    }
    return $devices
}

# CHECK
# A length in um as a count of 5 nm steps; a value that is no plain decimal fails.
proc steps {what value} {
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
        error "$what is no length: [list $value]"
    }
    return [expr {round($value * 200.0)}]
}

# Returns "ok", or fails with the first difference between the leaf and its properties.
proc leaf_check {path} {
    set found [properties $path]
    foreach key {kind device l} {
        if {![dict exists $found $key]} {error "the leaf has no property $key"}
    }
    set kind [dict get $found kind]
    switch -- $kind {
        nmos - pmos {set sizes {w l}}
        res {set sizes {l}}
        default {error "kind $kind is no device"}
    }
    if {"w" in $sizes && ![dict exists $found w]} {
        error "the leaf has no property w"
    }

    set devices [extract $path]
    if {[llength $devices] != 1} {
        error "[llength $devices] devices extracted: $devices"
    }
    lassign [lindex $devices 0] model values
    if {$model ne [dict get $found device]} {
        error "extracted $model, and the property gives [dict get $found device]"
    }
    foreach key $sizes {
        if {![dict exists $values $key]} {
            error "the extracted $model has no $key"
        }
        set drawn [steps "extracted $key" [dict get $values $key]]
        set given [steps "property $key" [dict get $found $key]]
        if {$drawn != $given} {
            error "[string toupper $key] [dict get $values $key] um extracted, and the property gives\
                [dict get $found $key] um"
        }
    }
    return ok
}

# LEAVES OF THE LIBRARY
foreach name $device_leaves {
    test leaf-$name "$name holds one device of the model and size of its properties" -body {
        leaf_check [file join $root leaf $name.mag]
    } -result ok
}

test leaf-listed "every leaf of leaf/ is a ring piece, a MIM unit or a device leaf listed here" -body {
    set unlisted {}
    foreach path [lsort [glob -directory [file join $root leaf] *.mag]] {
        set name [file rootname [file tail $path]]
        set found [properties $path]
        if {$name ni $device_leaves && [dict get $found kind] ni {ring cap}} {lappend unlisted $name}
    }
    set unlisted
} -result {}

# BROKEN LEAVES
# Each case is a committed leaf with one change, and each must fail.
foreach {case message} {
    l_past        {L 4 um extracted, and the property gives 4.005 um}
    w_past        {W 4 um extracted, and the property gives 3.995 um}
    res_l_past    {L 10 um extracted, and the property gives 9.995 um}
    nvt_as_lvt    {extracted sky130_fd_pr__nfet_03v3_nvt, and the property gives sky130_fd_pr__nfet_01v8_lvt}
    garbled_gate  {2 devices extracted: *}
    two_fingers   {2 devices extracted: *}
    no_device     {the leaf has no property device}
    l_text        {property l is no length: four}
} {
    test leaf-broken-$case "the broken leaf $case fails" -body {
        leaf_check [file join $cases $case.mag]
    } -returnCodes error -match glob -result $message
}

# NETLIST READER
test leaf-reader-continued "a continuation line joins the device line before it" -body {
    devices rxh_u [extfile::slurp [file join $cases continued.spice]]
} -result {{sky130_fd_pr__res_xhigh_po_0p35 {l 10}}}

foreach {case message} {
    extra_line  {unparsed line of rxh_u.spice: C0 a_65_1968# VSUBS 0.1f}
    no_ends     {rxh_u.spice is not one subcircuit of rxh_u: .subckt rxh_u}
} {
    test leaf-reader-$case "the netlist $case fails" -body {
        devices rxh_u [extfile::slurp [file join $cases $case.spice]]
    } -returnCodes error -result $message
}

test leaf-missing "a missing leaf fails" -body {
    leaf_check [file join $cases nokit_u.mag]
} -returnCodes error -match glob -result {no leaf */nokit_u.mag}

cleanupTests
