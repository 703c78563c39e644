package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wirecell]
set scratch [file join $root build test wirecell]
cd $root
source [file join $root checks extfile.tcl]

# HELPERS
proc check {args} {
    global root
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $root checks wirecell.tcl] {*}$args 2>@1
    } output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {set status $kind}
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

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

# Every file under a folder, hidden ones too, with its bytes.
proc tree {dir} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory $dir * .*]] {
        if {[file tail $path] in {. ..}} continue
        if {[file isdirectory $path]} {
            lappend files {*}[tree $path]
        } else {
            lappend files $path [slurp $path]
        }
    }
    return $files
}

proc verdict {case supply} {
    if {[catch {extfile::wirecell [slurp [file join $::cases $case.txt]] $supply} reason]} {
        return "fail: $reason"
    }
    return pass
}

# MAGIC RUNS
test wirecell-built "the built ring_box passes" -body {
    check ring_box VSS build/mag/ring_box.mag
} -result {0 {wirecell ring_box: pass (one net VSS, no device)}}

test wirecell-committed "the committed ring_box passes" -body {
    check ring_box VSS
} -result {0 {wirecell ring_box: pass (one net VSS, no device)}}

# The status is asked with --ignored because .gitignore hides every *.ext.
test wirecell-leaf "a run leaves leaf/ as it was and writes no .ext there" -body {
    set before [tree [file join $root leaf]]
    set result [check ring_box VSS]
    list [lindex $result 0] [expr {[tree [file join $root leaf]] eq $before}] \
        [glob -nocomplain -directory [file join $root leaf] *.ext] \
        [exec git -C $root status --porcelain --ignored -- leaf] \
        [file exists [file join $root build check wirecell ring_box ring_box_flat.ext]]
} -result {0 1 {} {} 1}

test wirecell-tie-cut "ring_box without its tie via fails on the substrate name" -body {
    set text [slurp [file join $root mag ring_box.mag]]
    set count [regsub {<< via1 >>\nrect [-0-9 ]+\n} $text {} cut]
    spill [file join $scratch tie_cut ring_box.mag] $cut
    list $count [check ring_box VSS build/test/wirecell/tie_cut/ring_box.mag]
} -result {1 {1 {wirecell ring_box: fail: substrate node a_n82_n82# is not VSS}}}

test wirecell-supply-vdd "VDD asked of ring_box fails" -body {
    check ring_box VDD
} -result {1 {wirecell ring_box: fail: substrate node VSS is not VDD}}

test wirecell-missing-mag "a missing .mag fails" -body {
    file delete -force [file join $scratch missing]
    check ring_box VSS build/test/wirecell/missing/ring_box.mag
} -result {1 {wirecell ring_box: fail: no build/test/wirecell/missing/ring_box.mag}}

test wirecell-magic-error "a .mag of an unknown kit fails on the Magic error" -body {
    set text [slurp [file join $root mag ring_box.mag]]
    regsub -line {^tech sky130A$} $text {tech nokit} text
    spill [file join $scratch nokit ring_box.mag] $text
    check ring_box VSS build/test/wirecell/nokit/ring_box.mag
} -result {1 {wirecell ring_box: fail: magic: Error in loading technology file}}

test wirecell-empty "a cell with nothing to extract fails for want of an .ext" -body {
    check empty VSS tests/cases/wirecell/empty.mag
} -result {1 {wirecell empty: fail: no .ext written (build/check/wirecell/empty/empty_flat.ext)}}

test wirecell-devices "a cell with transistors fails on its first device" -body {
    check ccp_n_abba VSS
} -match glob -result {1 {wirecell ccp_n_abba: fail: device at line * (msubckt sky130_fd_pr__*)}}

test wirecell-usage "a missing supply argument fails" -body {
    check ring_box
} -match glob -result {1 {wirecell ?: fail: usage: *}}

# EXT TEXT
# Cases are kept as .txt because .gitignore drops every *.ext.
foreach {case supply result} {
    ring_box                     VSS pass
    tie_cut                      VSS {fail: substrate node a_n82_n82# is not VSS}
    short                        VSS pass
    short                        VDD {fail: substrate node VSS is not VDD}
    substrate_alias              VSS pass
    alias_before_node            VSS pass
    continued_line               VSS pass
    second_port_own_net          VSS pass
    substrate_one_value_short    VSS {fail: line 8: garbled substrate line: *}
    port_one_field_short         VSS {fail: line 7: garbled port line: *}
    port_letter_in_number        VSS {fail: line 7: garbled port line: *}
    open_quote                   VSS {fail: line 8: garbled (open quote): *}
    unknown_keyword              VSS {fail: line 8: unparsed: rect *}
    node_before_classes          VSS {fail: line 3: substrate line before resistclasses: *}
    device                       VSS {fail: device at line 10 (mosfet sky130_fd_pr__nfet_01v8)}
    fet                          VSS {fail: device at line 9 (fet nfet)}
    use                          VSS {fail: use of ring_p_side at line 7 (not flat)}
    no_port                      VSS {fail: VSS is not a port}
    no_substrate                 VSS {fail: no substrate node}
    two_substrates_supply_first  VSS {fail: 2 nodes carry the substrate (VSS, a_4000_n82#)}
    two_substrates_supply_last   VSS {fail: 2 nodes carry the substrate (a_4000_n82#, VSS)}
    second_port_on_substrate     VSS {fail: port GND at line 8 shares the substrate net with VSS}
} {
    test wirecell-text-$case-$supply "$case.txt asked for $supply" -body {
        verdict $case $supply
    } -match glob -result $result
}

test wirecell-text-empty "an empty .ext fails" -body {
    catch {extfile::wirecell "" VSS} reason
    set reason
} -result {no substrate node}

cleanupTests
