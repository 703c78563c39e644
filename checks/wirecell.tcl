#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]

proc finish {cell reason} {
    if {$reason eq ""} {
        puts "wirecell $cell: pass (one net $::supply, no device)"
        exit 0
    }
    puts "wirecell $cell: fail: $reason"
    exit 1
}

# ARGUMENTS
if {[llength $argv] < 2 || [llength $argv] > 3} {
    finish ? "usage: tclsh checks/wirecell.tcl CELL SUPPLY ?MAGFILE?"
}
lassign $argv cell supply shown
if {$shown eq ""} {
    set shown mag/$cell.mag
    set magfile [file join $root $shown]
} else {
    set magfile [file normalize $shown]
}
if {![file isfile $magfile]} {
    finish $cell "no $shown"
}

# TOOLS
if {![info exists env(PDK_ROOT)]} {
    finish $cell "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $rcfile]} {
    finish $cell "no $rcfile"
}
if {[auto_execok magic] eq ""} {
    finish $cell "magic is not on PATH"
}

# EXTRACTION
# Magic makes an empty cell when the load fails and only reports a script error on stderr, so the
# run is judged by its error lines and an end marker as well as the exit status. Magic runs in the
# work folder and writes the .ext there, to keep leaf/ untouched.
set work [file join $root build check wirecell $cell]
file delete -force $work
file mkdir $work
set flat ${cell}_flat
set script [file join $work extract.tcl]
set channel [open $script w]
puts $channel [format {if {[catch {
    addpath %s
    load %s -silent
    flatten %s
    load %s
    extract path .
    extract all
} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts "wirecell: extraction ended"
quit -noprompt} \
    [list [file join $root leaf]] [list $magfile] [list $flat] [list $flat]]
close $channel

cd $work
set status [catch {
    exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > magic.out 2> magic.err
} message]
cd $root

set output ""
set errors ""
foreach name {magic.out magic.err} {
    set path [file join $work $name]
    if {![file exists $path]} continue
    set channel [open $path r]
    set text [read $channel]
    close $channel
    append output $text
    if {$name eq "magic.err"} {set errors $text}
}
foreach line [split $errors \n] {
    if {[regexp -nocase {^\s*error} $line]} {
        finish $cell "magic: [string trim $line]"
    }
}
foreach line [split $output \n] {
    if {[regexp -nocase {fatal error} $line]} {
        finish $cell "magic: [string trim $line]"
    }
}
if {$status} {
    finish $cell "magic did not finish: [lindex [split $message \n] 0]"
}
if {[string first "wirecell: extraction ended" $output] < 0} {
    finish $cell "magic stopped before the extraction ended"
}

# NETS
set ext [file join $work $flat.ext]
if {![file isfile $ext]} {
    finish $cell "no .ext written (build/check/wirecell/$cell/$flat.ext)"
}
set channel [open $ext r]
set text [read $channel]
close $channel
if {[catch {extfile::wirecell $text $supply} reason]} {
    finish $cell $reason
}
finish $cell ""
