#!/usr/bin/env tclsh
# The count of survivors is a score for reviews and never gates CI, so the exit status is 1 only
# when a step could not run.
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc stop {message} {
    puts "fuzz: fail: $message"
    exit 1
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc pick {list} {
    lindex $list [expr {int(rand() * [llength $list])}]
}

proc between {low high} {
    expr {$low + int(rand() * ($high - $low + 1))}
}

# ARGUMENTS
if {[llength $argv] != 2} {
    stop "usage: tclsh checks/fuzz.tcl SEED COUNT"
}
lassign $argv seed count
foreach {name value} [list SEED $seed COUNT $count] {
    if {![string is integer -strict $value] || $value < 1} {
        stop "$name=$value must be a whole number of at least 1"
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    stop "PDK_ROOT is not set"
}
foreach tool {magic signoff} {
    if {[auto_execok $tool] eq ""} {stop "$tool is not on PATH"}
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# SCRATCH LIBRARY
set work [file join $root build fuzz]
file delete -force $work
file mkdir [file join $work cells]
foreach folder {tiles leaf} {
    file copy [file join $root $folder] [file join $work $folder]
}
source [file join $root tiles pattern.tcl]

# DICTS
# A ccpair of either polarity with 1 to 3 rows, 1 to 3 fingers, ratio {1 1} or {2 2}, 1 or 2
# dummies and one of three wirings, or a bare ring of a random box.
expr {srand($seed)}
set cells {}
set supplies {}
for {set i 1} {$i <= $count} {incr i} {
    set name fuzz${seed}_$i
    if {rand() < 0.2} {
        set ring [pick {ptap ntap}]
        set box [list [format %.3f [expr {[between 200 6000] * 0.005}]] \
            [format %.3f [expr {[between 200 6000] * 0.005}]]]
        set text "prim ring  name $name  ring $ring  box {$box}\n"
        dict set supplies $name [expr {$ring eq "ptap" ? "VSS" : "VDD"}]
    } else {
        lassign [pick {{nlvt_u 1.0 ptap VSS} {plvt_u 2.0 ntap VDD}}] dev w ring rail
        set fingers [between 1 3]
        set ratio [pick {1 2}]
        set rows [between 1 3]
        # The drawn row count is taken when the generator finds a centroid-true pattern for it,
        # else the first of 1 to 3 rows where it finds one, else the next finger count. For one
        # finger of ratio 1 it finds none, so that draw becomes two fingers as AB/BA.
        set pattern ""
        if {$ratio * $fingers == 1} {
            set fingers 2
            set pattern "AB BA"
        }
        while {$pattern eq "" && $fingers <= 6} {
            set sites [expr {$ratio * $fingers}]
            foreach tried [list $rows 1 2 3] {
                if {![catch {tiles::pattern::generate [list $sites $sites] $tried} pattern]} break
                set pattern ""
            }
            if {$pattern eq ""} {incr fingers}
        }
        if {$pattern eq ""} {
            stop "no centroid-true pattern for ratio {$ratio $ratio} up to 6 fingers"
        }
        set nets [pick [list \
            {A {D DA G GA S S} B {D DB G GB S S}} \
            "A {D DA G GA S $rail} B {D DB G GB S $rail}" \
            "A {D X G X S $rail} B {D Y G X S $rail}"]]
        set text "prim ccpair  name $name  dev $dev  w $w  l 0.5  fingers $fingers  ratio {$ratio $ratio}\n"
        append text "pattern {$pattern}  dummies [between 1 2]  ring $ring\n"
        append text "nets {$nets}\n"
    }
    spill [file join $work cells $name.tcl] $text
    lappend cells $name
}

# BUILD AND CHECK
set built {}
set checked {}
foreach cell $cells {
    set env(CELL) $cell
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $work tiles build.tcl] < /dev/null \
            > [file join $work $cell.build.out] 2>@1
    }]
    unset env(CELL)
    if {![file exists [file join $work build gds $cell.gds]]} {
        puts "fuzz: $cell: not built, see build/fuzz/$cell.build.out"
        continue
    }
    lappend built $cell
    set status [catch {
        exec [info nameofexecutable] [file join $root checks invariant.tcl] $cell \
            [file join $work build gds $cell.gds] -work [file join $work check $cell] 2>@1
    } output]
    puts $output
    if {!$status} {lappend checked $cell}
}

# SIGN-OFF DRC AND LVS
# signoff's lvs refuses a schematic without a device, so a bare ring's lvs is the wirecell check
# that stands in for it in CI.
set rings [lmap cell $built {expr {[dict exists $supplies $cell] ? $cell : [continue]}}]
set config [file join $work fuzz.toml]
set quoted [join [lmap cell $built {format {"%s"} $cell}] {, }]
spill $config [format {kind = "analog"
kit = "sky130"

[library]
cells = [%s]
layout = "build/fuzz/build/mag/{cell}.mag"
mag_path = ["build/fuzz/leaf"]
schematic = "build/fuzz/build/spice/{cell}.spice"
parasitics = "rc"
} $quoted]
set signed {}
if {[llength $built]} {
    catch {exec signoff run build/fuzz/fuzz.toml --only drc,lvs > [file join $work signoff.out] 2>@1}
    set report [file join $root build signoff fuzz report.json]
    if {![file exists $report]} {
        stop "signoff wrote no report, see build/fuzz/signoff.out"
    }
    set channel [open $report r]
    set data [json::json2dict [read $channel]]
    close $channel
    set failed {}
    foreach check {drc lvs} {
        if {![dict exists $data checks $check items]} {
            stop "the signoff report has no $check items, see build/fuzz/signoff.out"
        }
        foreach item [dict get $data checks $check items] {
            set cell [lindex [split [dict get $item name] /] 0]
            if {$check eq "lvs" && $cell in $rings} continue
            if {[dict get $item status] ne "pass"} {
                dict lappend failed $cell "$check [dict get $item name]: [dict get $item text]"
            }
        }
    }
    foreach cell $rings {
        set status [catch {
            exec [info nameofexecutable] [file join $root checks wirecell.tcl] $cell \
                [dict get $supplies $cell] [file join $work build mag $cell.mag] \
                [file join $work build spice $cell.spice] 2>@1
        } output]
        if {$status} {dict lappend failed $cell "lvs stand-in: $output"}
    }
    foreach cell $built {
        if {[dict exists $failed $cell]} {
            foreach line [dict get $failed $cell] {puts "fuzz: $cell: $line"}
        } else {
            lappend signed $cell
        }
    }
}

set survivors [lmap cell $checked {expr {$cell in $signed ? $cell : [continue]}}]
puts "fuzz: seed $seed, $count dicts: [llength $built] built, [llength $checked] passed make check,\
    [llength $signed] passed drc and lvs, [llength $survivors] survived"
exit 0
