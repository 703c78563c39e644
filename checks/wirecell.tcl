#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]

proc finish {cell reason} {
    puts "wirecell $cell: fail: $reason"
    exit 1
}

proc slurp {path shown} {
    if {[catch {extfile::slurp $path} text]} {
        finish $::cell "cannot read $shown: $text"
    }
    return $text
}

# ARGUMENTS
if {[llength $argv] < 2 || [llength $argv] > 4} {
    finish ? "usage: tclsh checks/wirecell.tcl CELL SUPPLY ?MAGFILE? ?SPICEFILE?"
}
lassign $argv cell supply layout schematic
set files {}
foreach {name default} [list layout mag/$cell.mag schematic spice/$cell.spice] {
    if {[set $name] eq ""} {
        set $name $default
        lappend files [file join $root $default]
    } else {
        lappend files [file normalize [set $name]]
    }
}
lassign $files magfile spicefile
if {![file isfile $magfile]} {
    finish $cell "no $layout"
}
if {![file exists $spicefile]} {
    finish $cell "no $schematic"
}

# SCHEMATIC
if {[catch {extfile::subckt [slurp $spicefile $schematic] $cell} ports]} {
    finish $cell "$schematic: $ports"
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
# Magic writes the .ext in the work folder, to keep leaf/ untouched. It names its tech file, whose
# extract section gives the resistance classes their layer names.
set work [file join $root build check wirecell $cell]
file delete -force $work
file mkdir $work
set flat ${cell}_flat
set body [format {
    addpath %s
    load %s -silent
    flatten %s
    load %s
    extract path .
    extract all
    puts "wirecell: tech [tech filename]"
} [list [file join $root leaf]] [list $magfile] [list $flat] [list $flat]]
if {[catch {extfile::magic $rcfile $work $body "wirecell: extraction ended"} output]} {
    finish $cell $output
}
if {![regexp -line {^wirecell: tech (.+)$} $output -> techfile]} {
    finish $cell "magic named no tech file"
}

# JUDGEMENT
set ext [file join $work $flat.ext]
if {![file isfile $ext]} {
    finish $cell "no .ext written (build/check/wirecell/$cell/$flat.ext)"
}
set techfile [file join $work $techfile]
set tech [slurp $techfile "tech file $techfile"]
if {[catch {extfile::wirecell [slurp $ext $flat.ext] $tech $supply $ports} tap]} {
    finish $cell $tap
}
set body [dict get {
    ptap "p-taps and substrate on %s"
    ntap "n-taps and their n-well on %s, substrate on no port"
} $tap]
puts [format "wirecell %s: pass (flat, no device, %s %s as in %s, $body, no other net)" \
    $cell [extfile::plural $ports port ports] [join $ports {, }] $schematic $supply]
exit 0
