#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ports "G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 S VSS"

# Readings of the stand-ins are exact but for the solver. A DNL of 0.097 LSB and one of 0.106
# LSB are ninety tolerances apart.
set tolerances {
    dnl 0.0001 signed 0.0001 bit 0 inl 0.0001 lsb 0.0001 fs 0.001 offset 0.0001 unit 0.0001
    total 0.0001
}
set printed {
    dnl dnl_lsb signed dnl_signed_lsb bit dnl_bit inl inl_lsb lsb lsb_ua fs fs_ua
    offset offset_lsb unit unit_err_pct total total_lsb
}

# STAND-INS
# The reference follows the square law I = 1 mA/V2 (VGS - 0.5 V)^2, with 1 GOhm beside it that
# keeps its node from floating while ngspice steps the sources up from zero. Bit k's cell copies
# its weight times the reference current into OUT while Bk is high and into OUTB while BNk is high.
proc dac {weights {extra {}} {steer {B BN}}} {
    lassign $steer on off
    set lines [list ".subckt idac_n5 $::ports" "VSENSE G GR 0" \
        "BREF GR S I = 1m*pow(max(V(GR,S) - 0.5, 0), 2)" "RREF GR S 1g"]
    foreach weight $weights k {0 1 2 3 4} {
        lappend lines "BON$k OUT S I = $weight*i(VSENSE)*(V($on$k,S) > 0.7 ? 1 : 0)"
        lappend lines "BOFF$k OUTB S I = $weight*i(VSENSE)*(V($off$k,S) > 0.7 ? 1 : 0)"
    }
    return [join [concat $lines $extra [list ".ends"]] \n]
}

# CASES
# Name, stand-in, and the expected figures or the failure with a piece of its message. Figures
# left out are the clean ones, and dnl_bit is judged only where a case names it. Weights are in
# units of the reference current, so an LSB of 1 unit reads 5 uA. The two cases of two steps keep
# the LSB at 1 unit, and the DNL of bit k's step is (w_k - w_0 - ... - w_(k-1)) - 1: the weights
# 0.9, 2.15, 4.05, 7.95, 15.95 give -0.1, +0.25, 0, -0.15, -0.1 LSB and their INL peaks at code
# 25 with 24.8 - 25 = -0.2 LSB. Bit 3 at 8.14 units gives an LSB of 31.14/31 = 1.004516 units,
# a step into code 16 of 16 - 15.14 = 0.86 units or a DNL of 0.86/1.004516 - 1 = -0.1439 LSB, and
# at code 23, which lacks bit 3, an INL of (23 - 23 x 1.004516)/1.004516 = -0.1034 LSB. Bit 4
# at 16.55 units steps by 1.55/1.017742 - 1 = 0.5230 LSB, just past the mismatch row's 0.5 LSB.
# From code 24 on, where B4 and B3 are both high, a stall source draws more from node X than 1 uA
# and 1 MOhm can ever give it, so that op has no solution.
set clean {dnl 0 signed 0 inl 0 lsb 5 fs 155 offset 0 unit 0 total 0}

set cases [list \
    [list clean [dac {1 2 4 8 16}] {}] \
    [list bit4_16_11 [dac {1 2 4 8 16.11}] \
        {dnl 0.106075 signed 0.106075 bit 4 inl 0.053038 lsb 5.017742 fs 155.55 unit 0.354839}] \
    [list bit4_15_9 [dac {1 2 4 8 15.9}] \
        {dnl 0.097087 signed -0.097087 bit 4 inl 0.048544 lsb 4.983871 fs 154.5 unit -0.322581}] \
    [list two_steps_greater_first [dac {0.9 2.15 4.05 7.95 15.95}] \
        {dnl 0.25 signed 0.25 bit 1 inl 0.2}] \
    [list two_steps_greater_last [dac {0.96 2.11 4.07 7.89 15.97}] \
        {dnl 0.25 signed -0.25 bit 3 inl 0.18}] \
    [list bit4_16_55 [dac {1 2 4 8 16.55}] \
        {dnl 0.522979 signed 0.522979 bit 4 inl 0.261489 lsb 5.088710 fs 157.75 unit 1.774194}] \
    [list inl_bit3_8_14 [dac {1 2 4 8.14 16}] \
        {dnl 0.143866 signed -0.143866 bit 4 inl 0.103404 lsb 5.022581 fs 155.7 unit 0.451613}] \
    [list bits_0_1_exchanged [dac {2 1 4 8 16}] {dnl 2 signed -2 bit 1 inl 1}] \
    [list offset_0_1_lsb [dac {1.02 2.04 4.08 8.16 16.32} {"IOFF OUT S 0.51u"}] \
        {offset 0.1 lsb 5.1 fs 158.61 unit 2}] \
    [list units_2_pct_high [dac {1.02 2.04 4.08 8.16 16.32}] {lsb 5.1 fs 158.1 unit 2}] \
    [list outb_without_bit3 [string map {"BOFF3 OUTB" "BOFF3 S"} [dac {1 2 4 8 16}]] {total 8}] \
    [list switches_crossed [dac {1 2 4 8 16} {} {BN B}] \
        {fails {the current into OUT does not rise from code 0 to code 31}}] \
    [list op_fails_at_code_24 \
        [dac {1 2 4 8 16} {"IX S X 1u" "RX X S 1meg" \
            "BSTALL X S I = (V(B4,S) > 0.7) && (V(B3,S) > 0.7) ? -1u*(1 + V(X,S)*V(X,S)) : 0"}] \
        {fails {operating point could not be simulated}}] \
    [list output_not_finite [dac {1 2 4 8 16} {"BHUGE OUT S I = V(B4,S) > 0.7 ? 1e300*1e300 : 0"}] \
        {fails {out of range}}] \
    [list fourteen_ports [string map {" S VSS" " S"} [dac {1 2 4 8 16}]] \
        {fails {Too many parameters for subcircuit type "idac_n5"}}] \
    [list missing_subckt "" {fails {unknown subckt: xidac_n5}}] \
]

# JUDGEMENT
proc judge {expected status text problem} {
    global clean printed tolerances
    set want [expr {[lindex $expected 0] eq "fails" ? $clean : [dict merge $clean $expected]}]
    judge_figures idac_lin idac_n5 [list idac_n5 $want] [list idac_n5 $printed] $tolerances \
        {dnl_lsb inl_lsb} $expected $status $text $problem
}

# RUN
start
foreach case $cases {
    lassign $case name standin expected
    lassign [simulate idac_lin idac_$name [list $standin]] status text problem
    tally idac_lin $name [judge $expected $status $text $problem]
}
finish
