# Builds the views of one cell inside Magic: CELL names cells/CELL.tcl. Views are written under
# build/tmp/CELL first and moved into build/ only when all of them are complete.
set root [file dirname [file dirname [file normalize [info script]]]]

# Magic goes on to its console after an error in its start script and then exits with status 0.
# Every error here therefore ends in fail, which exits 1, and only a complete build prints the
# line "built CELL" that make looks for.
proc fail {message} {
    puts stderr "tiles: $message"
    exit 1
}

# Where an error was raised, as "tiles/FILE.tcl line N": the innermost procedure of the library
# or the innermost file being sourced. Procedure names in the error trace are as called, so each
# is resolved in the namespace of its caller, from the outermost call inwards.
proc origin {trace} {
    global root
    set frames {}
    foreach line [split $trace \n] {
        if {[regexp {^\s*\((procedure|file) "([^"]+)" line (\d+)\)$} $line -> kind name number]} {
            lappend frames [list $kind $name $number]
        }
    }
    if {![llength $frames]} {
        return ""
    }

    lassign [lindex $frames 0] kind name number
    if {$kind eq "file"} {
        set path [file normalize $name]
        if {[string first $root/ $path] == 0} {
            set path [string range $path [string length $root/] end]
        }
        return "$path line $number"
    }

    set namespace ::
    set inner ""
    foreach frame [lreverse $frames] {
        lassign $frame kind name number
        if {$kind ne "procedure"} continue
        set full [namespace eval $namespace [list namespace which -command $name]]
        if {$full eq ""} continue
        set namespace [namespace qualifiers $full]
        if {$namespace eq ""} {set namespace ::}
        if {[string match ::tiles::* $full]} {
            set inner [list [string range $full 2 end] $number]
        }
    }
    if {$inner eq ""} {
        return ""
    }
    lassign $inner defined number
    foreach path [glob -nocomplain -directory [file join $root tiles] *.tcl prim/*.tcl] {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        foreach pattern [list "proc $defined *" "proc ::$defined *"] {
            set start [lsearch -glob $lines $pattern]
            if {$start >= 0} {
                set relative [string range [file normalize $path] [string length $root/] end]
                return "$relative line [expr {$start + $number}]"
            }
        }
    }
    return "procedure $defined line $number"
}

# Runs one step of the build and fails with its error. A refusal of the library (error code
# TILES ...) is written for the reader and stands as it is. Any other error is a fault in the
# code, so the line also names where it was raised.
proc step {label script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "TILES"} {
            set where [origin [dict get $options -errorinfo]]
            if {$where ne ""} {
                set message "$where: $message"
            }
        }
        fail "$label$message"
    }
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

# LIBRARY
step "package tiles: " {
    set dir [file join $root tiles]
    source [file join $dir pkgIndex.tcl]
    package require tiles
}

# VALIDATE
if {[catch {
    set raw [tiles::dict::load cells/$cell.tcl]
    set d [tiles::dict::validate $raw tiles::grid::unit $cell]
} message]} {
    fail "cells/$cell.tcl: $message"
}

# DRAW
set work [file join $root build tmp $cell]
step "cells/$cell.tcl: layout: " {
    file delete -force $work
    file mkdir $work
    cd $work
    addpath [file join $root leaf]
    units internal
    snap internal
    load $cell -silent
    tiles::prim::[dict get $d prim] $d
    property generator "tiles/build.tcl from cells/$cell.tcl"
    select top cell

    # The fixed box reaches the GDS as a 235/4 boundary, by which the layout checks find every
    # instance of a primitive at any depth.
    property FIXED_BBOX [box values]
    save $cell
    clean_mag $cell.mag
}

# VIEWS
step "cells/$cell.tcl: netlist: " {tiles::netlist::write $d $cell.spice}
step "cells/$cell.tcl: lef: " {tiles::lef::write $cell $cell.lef}
step "cells/$cell.tcl: gds: " {gds write $cell.gds}

# Magic reports some failures, a GDS write among them, only as a message, so each view must
# exist and hold something before any of them replaces an old one.
set views {mag mag spice spice lef lef gds gds}
foreach {view extension} $views {
    if {![file isfile $cell.$extension] || [file size $cell.$extension] == 0} {
        fail "cells/$cell.tcl: $view: no build/tmp/$cell/$cell.$extension was written"
    }
}
step "cells/$cell.tcl: views: " {
    foreach {view extension} $views {
        set target [file join $root build $view]
        file mkdir $target
        file rename -force $cell.$extension [file join $target $cell.$extension]
    }
    cd $root
    file delete -force $work
}
puts "built $cell"
quit -noprompt
