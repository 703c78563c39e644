# Bench figures against a second path: the extracted capacitors and a square-law estimate.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]
set cases [file join $root tests cases crosscheck]
set scratch [file join $root build test crosscheck]
set vdd 1.4 ;# V, every corner of signoff/tiles.limits.toml
cd $root

# HELPERS

# Total capacitance on a net of an extracted netlist. A capacitor counts when exactly one of its
# ends lies on a piece of the net (NET or NET__*).
proc net_capacitance {path net} {
    set total 0.0
    set count 0
    foreach line [split [extfile::slurp $path] \n] {
        if {![regexp -nocase {^c\S*\s} $line]} continue
        if {[llength $line] < 4} {
            error "$path: a capacitor without two nodes and a value: $line"
        }
        lassign $line name first second value
        if {![string is double -strict $value]} {
            error "$path: $name has the value '$value', not a number"
        }
        set ends 0
        foreach node [list $first $second] {
            regsub {__.*$} $node {} node
            if {$node eq $net} {incr ends}
        }
        if {$ends == 1} {
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "$path: no capacitor on $net"
    }
    return $total
}

proc simulate {bench args} {
    if {[catch {exec signoff sim signoff/tiles.toml $bench {*}$args 2>@1} output]} {
        error "signoff sim $bench failed: $output"
    }
}

# Figures of one bench run by cell, from the lines that follow each "BENCH: CELL" label
proc cell_figures {bench} {
    set logs [glob -nocomplain [file join build signoff tiles.sim.$bench spec $bench * run.log]]
    if {[llength $logs] != 1} {
        error "expected one run log of $bench, found [llength $logs]"
    }
    set found {}
    set cell ""
    foreach line [split [extfile::slurp [lindex $logs 0]] \n] {
        if {[regexp "^${bench}: (\\S+)\\s*$" $line -> cell]} {
            dict set found $cell {}
        } elseif {$cell ne "" && [regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $cell $name $value
        }
    }
    return $found
}

proc deck_parameter {name} {
    global root
    set text [extfile::slurp [file join $root benches pair_offset.sp]]
    if {![regexp -line "^\\.param .*\\m$name=(\[0-9.\]+)(u?)\\M" $text -> value unit]} {
        error "no $name in the .param line of pair_offset"
    }
    return [expr {$unit eq "u" ? $value*1e-6 : $value}]
}

# EXTRACTION READER
test crosscheck-1.0 {capacitors on a net and its pieces, coupling counted once} -body {
    set path [file join $cases known.spice]
    list [format %.3g [net_capacitance $path DA]] [format %.3g [net_capacitance $path DB]]
} -result {7e-15 1e-14}

test crosscheck-1.1 {a capacitor value that is no number fails} -body {
    net_capacitance [file join $cases garbled.spice] DA
} -returnCodes error -match glob -result {*C2 has the value '2ff', not a number}

test crosscheck-1.2 {a net without capacitors fails} -body {
    net_capacitance [file join $cases known.spice] GA
} -returnCodes error -match glob -result {*no capacitor on GA}

# PAIR_BALANCE
# A second simulation of the same deck outside signoff, once on the extracted cells and once on
# copies with every capacitor taken out. The difference of a port's readings is its wiring
# capacitance, which must match the sum of the extracted capacitors on that net within 2 %.
proc balance_run {name strip} {
    global root scratch vdd env
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    set lines [list "* pair_balance on the extracted cells, written by tests/crosscheck.test" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" ".param vdd=$vdd"]
    foreach cell {ccp_n_abba ccp_n_abba2 ccp_p_abba} {
        set text [extfile::slurp [file join $root build extracted $cell.spice]]
        if {$strip} {
            set text [join [lsearch -all -inline -not -regexp [split $text \n] {^[Cc]}] \n]
        }
        lappend lines $text
    }
    lappend lines {*}[lrange [split [extfile::slurp [file join $root benches pair_balance.sp]] \n] 1 end]
    set deck [file join $dir balance.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    cd $dir
    set status [catch {exec ngspice -b $deck > balance.log 2>@1} message]
    cd $root
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    set found {}
    set cell ""
    foreach line [split [extfile::slurp [file join $dir balance.log]] \n] {
        if {[regexp {^pair_balance: (\S+)\s*$} $line -> cell]} continue
        if {$cell ne "" && [regexp {^\s*(c[dg][ab]_ff)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set found $cell $key $value
        }
    }
    return $found
}

test crosscheck-2.0 {pair_balance: wiring capacitance of each port of ccp_n_abba at tt against its extraction} -body {
    exec signoff extract signoff/tiles.toml ccp_n_abba ccp_n_abba2 ccp_p_abba 2>@1
    set full [dict get [balance_run full 0] ccp_n_abba]
    set bare [dict get [balance_run bare 1] ccp_n_abba]
    set path [file join build extracted ccp_n_abba.spice]
    set within {}
    foreach net {DA DB GA GB} {
        set key c[string tolower $net]_ff
        set wiring [expr {[dict get $full $key] - [dict get $bare $key]}]
        set extracted [expr {[net_capacitance $path $net]*1e15}]
        puts [format "ccp_n_abba, tt: %s carries %.4f fF of wiring in pair_balance and %.4f fF in the extraction" \
            $net $wiring $extracted]
        lappend within [expr {abs($wiring - $extracted) <= 0.02*$extracted}]
    }
    set within
} -result {1 1 1 1}

# PAIR_OFFSET, PFET
# The hand estimate is the square law, gm = 2 ID / (VSG - |VT|), with the pair's VSG from the
# bench and |VT| from the kit's model of one finger at that bias (body at VDD, VSD = VSG). The
# square law reads high in moderate inversion, so the bench must lie within 30 % of it.
test crosscheck-3.0 {pair_offset: gm of ccp_p_abba at tt, 27 C against a square-law estimate} -body {
    simulate pair_offset --corner tt --samples 0 --at temp=27
    set figures [dict get [cell_figures pair_offset] ccp_p_abba]
    set gm [expr {[dict get $figures gm_us]*1e-6}]
    set vsg [dict get $figures vgs_v]
    set vcm [deck_parameter vcm_p]
    set drain [expr {[deck_parameter itail]/2}]

    if {![regexp -line {^XA0 .* (sky130_fd_pr__pfet_01v8_lvt) w=(\S+) l=(\S+)} \
            [extfile::slurp [file join $root spice ccp_p_abba.spice]] -> model width length]} {
        error "no finger XA0 in spice/ccp_p_abba.spice"
    }
    file mkdir $scratch
    set deck [file join $scratch threshold.sp]
    set log [file join $scratch threshold.log]
    set channel [open $deck w]
    puts $channel [join [list \
        "* threshold of one ccp_p_abba finger at the bias of pair_offset, written by tests/crosscheck.test" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" \
        "XM D G S B $model w=$width l=$length" \
        "VB B 0 $vdd" \
        "VS S 0 [expr {$vcm + $vsg}]" \
        "VG G 0 $vcm" \
        "VD D 0 $vcm" \
        ".control" \
        "set num_threads=1" \
        "set strict_errorhandling" \
        "op" \
        "let vt = abs(@m.xm.m${model}\[vth\])" \
        "print vt" \
        ".endc" \
        ".end"] \n]
    close $channel
    cd $scratch
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $root
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    if {![regexp -line {^vt\s*=\s*(\S+)\s*$} [extfile::slurp $log] -> vt] || ![string is double -strict $vt]} {
        error "no threshold in $log"
    }

    set hand [expr {2*$drain/($vsg - $vt)}]
    puts [format "ccp_p_abba, tt, 27 C: VSG %.4f V, |VT| %.4f V, ID %.1f uA, gm %.1f uS by hand and %.1f uS in pair_offset" \
        $vsg $vt [expr {$drain*1e6}] [expr {$hand*1e6}] [expr {$gm*1e6}]]
    expr {abs($gm/$hand - 1) <= 0.3}
} -result 1

cleanupTests
