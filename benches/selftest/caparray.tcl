#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Readings of the stand-ins are exact but for the solver. An err_pct of 0.26 and one of 0.25 are
# ten tolerances apart, and a capacitance that is half or twice its value is far outside.
set tolerances {c0 0.01 c1 0.01 c2 0.01 c3 0.01 err 0.001}
set printed {c0 c0_ff c1 c1_ff c2 c2_ff c3 c3_ff err err_pct}

# STAND-INS
# Bit k has 2^k times 200 fF to T, off by its error in %. Each bottom plate also has 50 fF to
# VSS and 5 fF to the next bit, and T has 30 fF to VSS: a bench that counts anything but the
# coupling of Bk into T reads high.
proc array {errors {extra {}}} {
    set lines [list ".subckt cap_b4 T B0 B1 B2 B3 VSS"]
    set k 0
    foreach error $errors {
        set value [expr {(1 << $k) * 200.0 * (1 + $error / 100.0)}]
        lappend lines "CT$k B$k T ${value}f" "CS$k B$k VSS 50f"
        if {$k < 3} {lappend lines "CN$k B$k B[expr {$k + 1}] 5f"}
        incr k
    }
    lappend lines "CTS T VSS 30f" {*}$extra ".ends"
    return [join $lines \n]
}

proc five_ports {} {
    return ".subckt cap_b4 T B0 B1 B2 VSS\nCT0 B0 T 200f\nCT1 B1 T 400f\nCT2 B2 T 800f\n.ends"
}

# CASES
# name, stand-in, and the expected figures in fF and % or the failure with a piece of its message.
# Errors are in % of each bit's weight, bit 0 first, so bit 2 at +0.26 % reads 800 x 1.0026 =
# 802.08 fF and an err_pct of 0.26, just past the row's 0.25 %. With bit 0 at +0.3 % every other
# bit reads low against it, by 1 - 1/1.003 = 0.2991 %. A capacitor of 1e305 F draws an infinite
# current at 1 MHz.
set cases [list \
    [list exact [array {0 0 0 0}] {c0 200 c1 400 c2 800 c3 1600 err 0}] \
    [list bit2_plus_0_26 [array {0 0 0.26 0}] {c0 200 c1 400 c2 802.08 c3 1600 err 0.26}] \
    [list bit1_minus_0_4 [array {0 -0.4 0 0}] {c0 200 c1 398.4 c2 800 c3 1600 err 0.4}] \
    [list bit0_plus_0_3 [array {0.3 0 0 0}] {c0 200.6 c1 400 c2 800 c3 1600 err 0.2991}] \
    [list bit1_plus_bit3_minus [array {0 0.2 0 -0.5}] {c0 200 c1 400.8 c2 800 c3 1592 err 0.5}] \
    [list bit1_minus_bit3_plus [array {0 -0.5 0 0.2}] {c0 200 c1 398 c2 800 c3 1603.2 err 0.5}] \
    [list bit2_greater [array {0 0 0.3 0.1}] {c0 200 c1 400 c2 802.4 c3 1601.6 err 0.3}] \
    [list bit3_greater [array {0 0 0.1 0.3}] {c0 200 c1 400 c2 800.8 c3 1604.8 err 0.3}] \
    [list bit1_negative [array {0 -200 0 0}] \
        {fails {capacitance of B1 to T in cap_b4 is not positive and finite}}] \
    [list bit0_not_finite [array {0 0 0 0} {"CHUGE B0 T 1e305"}] \
        {fails {capacitance of B0 to T in cap_b4 is not positive and finite}}] \
    [list bit3_open [string map {"CT3 B3 T" "CT3 B3 VSS"} [array {0 0 0 0}]] \
        {fails {capacitance of B3 to T in cap_b4 is not positive and finite}}] \
    [list five_port_subckt [five_ports] {fails {Too many parameters for subcircuit type "cap_b4"}}] \
    [list missing_subckt "" {fails {unknown subckt: xcap_b4}}] \
]

# JUDGEMENT
proc judge {expected status text problem} {
    global printed tolerances
    set want [expr {[lindex $expected 0] eq "fails" ? {} : $expected}]
    judge_figures cap_ratio cap_b4 [list cap_b4 $want] [list cap_b4 $printed] $tolerances \
        {err_pct} $expected $status $text $problem
}

# RUN
start
foreach case $cases {
    lassign $case name standin expected
    lassign [simulate cap_ratio $name [list $standin]] status text problem
    tally cap_ratio $name [judge $expected $status $text $problem]
}
finish
