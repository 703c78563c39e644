#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root tiles]
source [file join $dir pkgIndex.tcl]
package require tiles

# BARE RINGS of cells/, one "CELL SUPPLY" line each
set count 0
foreach path [lsort [glob -nocomplain -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $path]]
    if {[catch {tiles::dict::validate [tiles::dict::load $path] tiles::grid::unit $cell} d]} {
        puts stderr "wirecell: cells/$cell.tcl: $d"
        exit 1
    }
    if {[dict get $d prim] eq "ring"} {
        puts "$cell [tiles::dict::rail $d]"
        incr count
    }
}

# An empty list would let make wirecell pass on nothing.
if {!$count} {
    puts stderr "wirecell: no bare ring in cells/"
    exit 1
}
