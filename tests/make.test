package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test make]

# HELPERS
proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# A copy of what make needs, in a folder of its own for each case.
proc project {case} {
    global root scratch
    set dir [file join $scratch $case]
    file delete -force $dir
    file mkdir $dir
    foreach item {Makefile leaf tiles cells} {
        file copy [file join $root $item] $dir
    }
    return $dir
}

# Replaces the one place where old stands in a file of the copy. A breakage that no longer
# applies fails the case rather than passing it unbroken.
proc edit {dir path old new} {
    set file [file join $dir $path]
    set text [slurp $file]
    set first [string first $old $text]
    if {$first < 0} {
        error "$path holds no [list $old]"
    }
    if {[string first $old $text [expr {$first + 1}]] >= 0} {
        error "$path holds [list $old] more than once"
    }
    spill $file [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
}

# The number of the first line of a file that holds text.
proc line_of {dir path text} {
    set number 0
    foreach line [split [slurp [file join $dir $path]] \n] {
        incr number
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "$path holds no $text"
}

# Runs make in a folder with the given env arguments, outside the make that runs the tests.
# Returns the exit status and the lines of stdout and of stderr.
proc run {dir environment args} {
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL {*}$environment \
        make --no-print-directory -C $dir {*}$args]
    return [execute $dir $command]
}

proc execute {dir command} {
    set out [file join $dir run.out]
    set err [file join $dir run.err]
    set status 0
    if {[catch {exec {*}$command < /dev/null > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {error $message}
    }
    set lines {}
    foreach path [list $out $err] {
        lappend lines [lsearch -all -inline -not [split [slurp $path] \n] {}]
    }
    return [list $status {*}$lines]
}

# Every committed leaf of the copy is the same file, byte for byte, as in the project.
proc leaves_kept {dir} {
    global root
    set names {}
    foreach path [lsort [glob -directory [file join $root leaf] *.mag]] {
        set copy [file join $dir leaf [file tail $path]]
        if {![file exists $copy] || [slurp $copy] ne [slurp $path]} {return 0}
        lappend names [file tail $path]
    }
    set copies [lsort [lmap path [glob -nocomplain -directory [file join $dir leaf] *.mag] {file tail $path}]]
    return [expr {$copies eq $names}]
}

proc views_written {dir} {
    set views {}
    foreach view {mag spice lef gds} {
        lappend views {*}[glob -nocomplain -directory [file join $dir build $view] *]
    }
    return [llength $views]
}

# LEAVES
test make-leaf-off-grid "an off-grid L fails make leaves on the value and keeps the leaves" -body {
    set dir [project leaf_off_grid]
    edit $dir leaf/draw/nlvt_u.tcl "nmos 1.0 0.5\}" "nmos 1.0 0.5025\}"
    lassign [run $dir {} leaves] status out err
    list [expr {$status != 0}] [lsearch -exact $out "leaf nlvt_u"] [leaves_kept $dir] [lindex $err 0]
} -result {1 -1 1 {leaf nlvt_u: leaf/draw/nlvt_u.tcl: mos_finger nlvt_u nmos 1.0 0.5025: 1.3475 um is off the 0.005 um grid}}

test make-leaf-met1-width "a met1 strip 0.1 um wide fails make leaves on met1.1 and keeps the leaves" -body {
    set dir [project leaf_met1_width]
    edit $dir leaf/draw/ring.tcl "    leaf_end \$name" "    rect metal1 0 1.0 0.1 2.0\n    leaf_end \$name"
    lassign [run $dir {} leaves] status out err
    list [expr {$status != 0}] [expr {"leaf ring_n_corner" in $out}] [leaves_kept $dir] \
        [lsearch -inline -glob $err "leaf ring_n_corner: *(met1.1)*"] \
        [lsearch -inline -glob $err "leaf ring_n_corner: *: DRC found * broken, *"]
} -match glob -result [list 1 0 1 \
    {leaf ring_n_corner: leaf/draw/ring_n_corner.tcl: DRC Metal1 width < 0.14 (met1.1), 1 area(s), the first at 0.1 1 0.14 2 um} \
    {leaf ring_n_corner: leaf/draw/ring_n_corner.tcl: ring_piece ring_n_corner ntap corner: DRC found * rule(s) broken, so leaf/ring_n_corner.mag is left as it was}]

test make-leaf-quit "a draw script that quits before leaf_end fails make leaves and keeps the leaves" -body {
    set dir [project leaf_quit]
    edit $dir leaf/draw/nlvt_u.tcl "leaf_draw" "quit -noprompt\nleaf_draw"
    lassign [run $dir {} leaves] status out err
    list [expr {$status != 0}] [expr {"leaf nlvt_u" in $out}] [leaves_kept $dir] [lindex $err 0]
} -result {1 0 1 {leaf nlvt_u: magic stopped before the leaf was saved, see build/log/leaf-nlvt_u.out}}

# CELLS
# make builds the cells in name order, so a broken library stops it on the first.
set first_cell [file rootname [file tail [lindex [lsort [glob -directory [file join $root cells] *.tcl]] 0]]]

test make-build-netlist "an error in tiles/netlist.tcl fails make build on its line, and no view is written" -body {
    set dir [project build_netlist]
    edit $dir tiles/netlist.tcl {return [format %g $value]} {return [formt %g $value]}
    lassign [run $dir {} build] status out err
    list [expr {$status != 0}] $out [views_written $dir] [lindex $err 0]
} -result [list 1 {} 0 "tiles: cells/$first_cell.tcl: netlist: tiles/netlist.tcl line [line_of $root tiles/netlist.tcl {return [format %g $value]}]: invalid command name \"formt\""]

test make-build-package "an unclosed brace in tiles/netlist.tcl fails make build on the file, and no view is written" -body {
    set dir [project build_package]
    set path [file join $dir tiles netlist.tcl]
    spill $path "[slurp $path]proc tiles::netlist::broken \{\} \{\n"
    lassign [run $dir {} build] status out err
    list [expr {$status != 0}] $out [views_written $dir] [lindex $err 0]
} -result [list 1 {} 0 "tiles: package tiles: tiles/netlist.tcl line [llength [split [slurp [file join $root tiles netlist.tcl]] \n]]: missing close-brace"]

test make-build-quit "a build that quits before its views are written fails make build" -body {
    set dir [project build_quit]
    edit $dir tiles/netlist.tcl "proc tiles::netlist::write \{d path\} \{\n" \
        "proc tiles::netlist::write \{d path\} \{\n    quit -noprompt\n"
    lassign [run $dir {} build] status out err
    list [expr {$status != 0}] $out [views_written $dir] [lindex $err 0]
} -result [list 1 {} 0 "tiles: cells/$first_cell.tcl: magic stopped before the views were written, see build/log/$first_cell.out"]

test make-build-missing-view "a LEF writer that writes nothing fails make build on the LEF view" -body {
    set dir [project build_missing_view]
    set path [file join $dir tiles lef.tcl]
    if {![regsub -line {^proc tiles::lef::write .*\{$} [slurp $path] "&\n    return" text]} {
        error "tiles/lef.tcl holds no proc tiles::lef::write"
    }
    spill $path $text
    lassign [run $dir {} build] status out err
    list [expr {$status != 0}] $out [views_written $dir] [lindex $err 0]
} -result [list 1 {} 0 "tiles: cells/$first_cell.tcl: lef: no build/tmp/$first_cell/$first_cell.lef was written"]

test make-build-note "a note of the library is shown by a build that passes" -body {
    set dir [project build_note]
    edit $dir tiles/prim/ring.tcl "proc tiles::prim::ring \{d\} \{\n" \
        "proc tiles::prim::ring \{d\} \{\n    puts \"tiles: note: ring_box hole note\"\n"
    lassign [run $dir {} build/mag/ring_box.mag] status out err
    list $status [expr {"tiles: note: ring_box hole note" in $out}] [lindex $out end] $err \
        [views_written $dir]
} -result {0 1 {built ring_box} {} 4}

# KIT
set unset_line "Makefile:*: \\*\\*\\* PDK_ROOT is not set. It must name the folder that holds sky130A.  Stop."

foreach target {leaves build} {
    test make-kit-unset-$target "make $target without PDK_ROOT stops on one line and builds nothing" -body {
        set dir [project kit_unset_$target]
        lassign [run $dir {-u PDK_ROOT} $target] status out err
        list $status $out $err [file exists [file join $dir build]]
    } -match glob -result [list 2 {} [list $unset_line] 0]
}

# The other targets run long jobs when the check lets them through, so make only lists them.
foreach target {all views test review wirecell signoff} {
    test make-kit-unset-$target "make -n $target without PDK_ROOT stops on one line" -body {
        set dir [project kit_unset_$target]
        lassign [run $dir {-u PDK_ROOT} -n $target] status out err
        list $status $out $err
    } -match glob -result [list 2 {} [list $unset_line]]
}

test make-kit-empty "an empty PDK_ROOT stops make build like an unset one" -body {
    set dir [project kit_empty]
    lassign [run $dir {PDK_ROOT=} build] status out err
    list $status $out $err
} -match glob -result [list 2 {} [list $unset_line]]

test make-kit-nokit "a PDK_ROOT without sky130A stops make build on one line naming it" -body {
    set dir [project kit_nokit]
    file mkdir [file join $dir nokit]
    lassign [run $dir [list PDK_ROOT=[file join $dir nokit]] build] status out err
    list $status $out $err [file exists [file join $dir build]]
} -result [list 2 {} [list "Makefile:[line_of $root Makefile {holds no}]: *** PDK_ROOT=[file join $scratch kit_nokit nokit]\
    holds no sky130A/libs.tech/magic/sky130A.magicrc.  Stop."] 0]

foreach target {help clean} {
    test make-kit-unset-$target "make $target needs no kit" -body {
        set dir [project kit_$target]
        lassign [run $dir {-u PDK_ROOT} $target] status out err
        list $status [expr {[llength $out] > 0 || $target eq "clean"}] $err
    } -result {0 1 {}}
}

# BARE RINGS
# A copy that holds only the given dicts in cells/, with checks/ for make wirecell.
proc rings_project {case cells} {
    global root scratch
    set dir [file join $scratch $case]
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach item {Makefile leaf tiles checks} {
        file copy [file join $root $item] $dir
    }
    dict for {cell text} $cells {
        spill [file join $dir cells $cell.tcl] "$text\n"
    }
    return $dir
}

proc wirecell_lines {out} {
    lsearch -all -inline -glob $out "wirecell *"
}

set ring_p [string trim [slurp [file join $root cells ring_box.tcl]]]
set ring_n {prim ring  name ring_box  ring ntap  box {20 12}}

test make-wirecell-ptap "make wirecell passes the committed p-tap ring_box on VSS" -body {
    set dir [rings_project wirecell_ptap [list ring_box $ring_p]]
    lassign [run $dir {} wirecell] status out err
    list $status [wirecell_lines $out] $err
} -result {0 {{wirecell ring_box: pass (flat, no device, port VSS as in build/spice/ring_box.spice,\
    p-taps and substrate on VSS, no other net)}} {}}

test make-wirecell-ntap "make wirecell passes an n-tap ring_box on VDD" -body {
    set dir [rings_project wirecell_ntap [list ring_box $ring_n]]
    lassign [run $dir {} wirecell] status out err
    list $status [wirecell_lines $out] $err
} -result {0 {{wirecell ring_box: pass (flat, no device, port VDD as in build/spice/ring_box.spice,\
    n-taps and their n-well on VDD, substrate on no port, no other net)}} {}}

test make-wirecell-supply "make wirecell follows a supply that the dict names" -body {
    set dir [rings_project wirecell_supply [list ring_box "$ring_p  supply VSSA"]]
    lassign [run $dir {} wirecell] status out err
    list $status [wirecell_lines $out] $err
} -result {0 {{wirecell ring_box: pass (flat, no device, port VSSA as in build/spice/ring_box.spice,\
    p-taps and substrate on VSSA, no other net)}} {}}

# ccp_n_abba is built and left out, since signoff's lvs judges a cell with devices.
test make-wirecell-each "make wirecell checks each bare ring on its own supply and no other cell" -body {
    set dir [rings_project wirecell_each [list ring_box $ring_p ring_n [string map {ring_box ring_n} $ring_n] \
        ccp_n_abba [string trim [slurp [file join $root cells ccp_n_abba.tcl]]]]]
    lassign [run $dir {} wirecell] status out err
    list $status [lsearch -inline $out "built ccp_n_abba"] [wirecell_lines $out] $err
} -result {0 {built ccp_n_abba} {{wirecell ring_box: pass (flat, no device, port VSS as in\
    build/spice/ring_box.spice, p-taps and substrate on VSS, no other net)} {wirecell ring_n: pass\
    (flat, no device, port VDD as in build/spice/ring_n.spice, n-taps and their n-well on VDD,\
    substrate on no port, no other net)}} {}}

# Without the tie via both rings fail, and the second is still checked after the first.
test make-wirecell-untied "make wirecell fails when a ring fails, after checking every ring" -body {
    set dir [rings_project wirecell_untied [list ring_box $ring_p ring_n [string map {ring_box ring_n} $ring_n]]]
    edit $dir tiles/ring.tcl {tiles::strap::via m2contact $tiles::strap::via1} {list}
    lassign [run $dir {} wirecell] status out err
    list $status [wirecell_lines $out] [lindex $err end]
} -match glob -result {2 {{wirecell ring_box: fail: substrate node a_*# is not on VSS}\
    {wirecell ring_n: fail: n-tap node w_*# is not on VDD}} {make: \*\*\* * Error 1}}

test make-wirecell-none "make wirecell without a bare ring in cells/ fails on one line" -body {
    set dir [rings_project wirecell_none [list ccp_n_abba [string trim [slurp [file join $root cells ccp_n_abba.tcl]]]]]
    lassign [run $dir {} wirecell] status out err
    list $status [wirecell_lines $out] [lindex $err 0]
} -result {2 {} {wirecell: no bare ring in cells/}}

test make-wirecell-bad-dict "checks/rings.tcl fails on a dict that does not validate" -body {
    set dir [rings_project wirecell_bad [list ring_box {prim ring  name ring_box  ring xtap  box {20 12}}]]
    execute $dir [list [info nameofexecutable] [file join $dir checks rings.tcl]]
} -result {1 {} {{wirecell: cells/ring_box.tcl: key ring, value xtap: must be ptap or ntap for prim ring}}}

test make-wirecell-garbled-dict "checks/rings.tcl fails on a dict that is no Tcl list" -body {
    set dir [rings_project wirecell_garbled [list ring_box "prim ring  name ring_box  ring ptap  box \{20 12"]]
    execute $dir [list [info nameofexecutable] [file join $dir checks rings.tcl]]
} -match glob -result {1 {} {{wirecell: cells/ring_box.tcl: key -, value *: file is not a well-formed Tcl list (*)}}}

# CI
# The copy of .ci/run finds a stand-in apt-get first on PATH, which marks that it was called, so
# that a check that lets the run through installs nothing.
proc ci {case environment} {
    global root scratch
    set dir [file join $scratch $case]
    file delete -force $dir
    file mkdir [file join $dir .ci] [file join $dir stub]
    file copy [file join $root .ci run] [file join $dir .ci run]
    set stub [file join $dir stub apt-get]
    spill $stub "#!/bin/sh\ntouch '[file join $dir apt-get.called]'\nexit 1\n"
    file attributes $stub -permissions 0755
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL {*}$environment \
        PATH=[file join $dir stub]:$::env(PATH) bash [file join $dir .ci run]]
    lassign [execute $dir $command] status out err
    return [list $status $out $err [file exists [file join $dir apt-get.called]]]
}

test ci-kit-unset ".ci/run without PDK_ROOT stops on one line before installing" -body {
    ci ci_unset {-u PDK_ROOT}
} -result {1 {} {{ci: PDK_ROOT is not set. It must name the folder that holds sky130A.}} 0}

test ci-kit-nokit ".ci/run with a PDK_ROOT without sky130A stops on one line before installing" -body {
    set kit [file join $scratch ci_nokit_kit nokit]
    file mkdir $kit
    ci ci_nokit [list PDK_ROOT=$kit]
} -result [list 1 {} [list "ci: no sky130A under PDK_ROOT=[file join $scratch ci_nokit_kit nokit]"] 0]

cleanupTests
