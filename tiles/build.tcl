# Builds the views of one cell inside Magic: CELL names cells/CELL.tcl. Views are written under
# build/tmp/CELL first and moved into build/ only when all of them are complete.
set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root tiles]
source [file join $dir pkgIndex.tcl]
package require tiles

proc fail {message} {
    puts stderr "tiles: $message"
    exit 1
}

# Rewrites a saved .mag: the fixed stamp, no pending-check area, subcells found by the search
# path (Magic records its absolute path).
proc clean_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 1} text
    regsub {<< checkpaint >>\n(rect [-0-9 ]+\n)+} $text {} text
    regsub -all -line {^(use \S+ +\S+) .*$} $text {\1} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    fail "CELL is not set"
}
set cell $env(CELL)
cd $root

# VALIDATE
if {[catch {
    set raw [tiles::dict::load cells/$cell.tcl]
    set d [tiles::dict::validate $raw tiles::grid::unit $cell]
} message]} {
    fail "cells/$cell.tcl: $message"
}

# DRAW
set work [file join $root build tmp $cell]
file delete -force $work
file mkdir $work
cd $work
addpath [file join $root leaf]
units internal
snap internal
load $cell -silent
if {[catch {tiles::prim::[dict get $d prim] $d} message]} {
    fail "cells/$cell.tcl: layout: $message"
}
property generator "tiles/build.tcl from cells/$cell.tcl"
select top cell
save $cell
clean_mag $cell.mag

# VIEWS
tiles::netlist::write $d $cell.spice
tiles::lef::write $cell $cell.lef
gds write $cell.gds

# Every view exists, so they can replace the old ones now.
foreach {view extension} {mag mag spice spice lef lef gds gds} {
    set target [file join $root build $view]
    file mkdir $target
    file rename -force $cell.$extension [file join $target $cell.$extension]
}
cd $root
file delete -force $work
quit -noprompt
