#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cells {mir_n_14 mir_p_124}

# Readings of the stand-ins are exact but for the solver. An error of 0.19 % and one of 0.21 %
# are twenty tolerances apart.
set tolerances {err 0.001 db 0.001 dc 0.001 iref 0.0001 vgs 0.00001}
set printed {
    mir_n_14 {err err_pct db err_db_pct iref iref_ua vgs vgs_v}
    mir_p_124 {err err_pct db err_db_pct dc err_dc_pct iref iref_ua vgs vgs_v}
}

# STAND-INS
# Every device follows the square law I = 1 mA/V2 (VGS - 0.5 V)^2, so the reference of 10 uA sits
# at VGS = 0.5 + sqrt(10 uA / 1 mA/V2) = 0.6 V. An output carries its ratio times (1 + error)
# of the reference current, and 50 % more for each volt that its drain stands above V(G), so a
# drain held 1 mV off V(G) reads 0.05 % of error.
proc law {gate source} {
    return "1m*pow(max(V($gate,$source) - 0.5, 0), 2)"
}

proc output {name drain ratio error nfet {lambda 0.5}} {
    set gain [expr {$ratio*(1 + $error/100.0)}]
    if {$nfet} {
        return "$name $drain S I = $gain*[law G S]*(1 + $lambda*(V($drain,S) - V(G,S)))"
    }
    return "$name S $drain I = $gain*[law S G]*(1 + $lambda*(V(S,$drain) - V(S,G)))"
}

proc mirror_n {errorDB {extra {}}} {
    return [join [concat \
        [list ".subckt mir_n_14 G DB S VSS" "BREF G S I = [law G S]" \
            [output BDB DB 4 $errorDB 1]] \
        $extra [list ".ends"]] \n]
}

proc mirror_p {errorDB errorDC {extra {}}} {
    return [join [concat \
        [list ".subckt mir_p_124 G DB DC S VDD" "BREF S G I = [law S G]" \
            [output BDB DB 2 $errorDB 0] [output BDC DC 4 $errorDC 0]] \
        $extra [list ".ends"]] \n]
}

proc standard {cell} {
    if {$cell eq "mir_n_14"} {
        return [mirror_n 0]
    }
    return [mirror_p 0 0]
}

# CASES
# Name, stand-ins by cell, and the expected figures by cell or the failure with a piece of its
# message. A cell left out gets the clean stand-in and the clean figures, and an empty stand-in
# leaves its subcircuit out. Errors are in %. A stall source divides by zero once its output's
# drain is held, so that op fails. An output sourcing 1e300 A squared draws an infinite current,
# and an open output reads an error of -100 %.
set clean {
    mir_n_14 {err 0 db 0 iref 10 vgs 0.6}
    mir_p_124 {err 0 db 0 dc 0 iref 10 vgs 0.6}
}

set cases [list \
    [list clean {} {}] \
    [list n_plus_0_21 [list mir_n_14 [mirror_n 0.21]] {mir_n_14 {err 0.21 db 0.21}}] \
    [list n_minus_0_21 [list mir_n_14 [mirror_n -0.21]] {mir_n_14 {err 0.21 db -0.21}}] \
    [list n_plus_0_19 [list mir_n_14 [mirror_n 0.19]] {mir_n_14 {err 0.19 db 0.19}}] \
    [list p_db_greater_positive [list mir_p_124 [mirror_p 0.3 -0.1]] \
        {mir_p_124 {err 0.3 db 0.3 dc -0.1}}] \
    [list p_dc_greater_negative [list mir_p_124 [mirror_p 0.1 -0.3]] \
        {mir_p_124 {err 0.3 db 0.1 dc -0.3}}] \
    [list p_db_greater_negative [list mir_p_124 [mirror_p -0.3 0.1]] \
        {mir_p_124 {err 0.3 db -0.3 dc 0.1}}] \
    [list p_dc_greater_positive [list mir_p_124 [mirror_p -0.1 0.3]] \
        {mir_p_124 {err 0.3 db -0.1 dc 0.3}}] \
    [list p_minus_0_21_plus_0_19 [list mir_p_124 [mirror_p -0.21 0.19]] \
        {mir_p_124 {err 0.21 db -0.21 dc 0.19}}] \
    [list cells_apart [list mir_n_14 [mirror_n -0.05] mir_p_124 [mirror_p 0.02 0.4]] \
        {mir_n_14 {err 0.05 db -0.05} mir_p_124 {err 0.4 db 0.02 dc 0.4}}] \
    [list op_fails_n [list mir_n_14 [mirror_n 0 {"BSTALL DB S I = V(DB,S) > 0.3 ? 1/0 : 0"}]] \
        {fails {operating point could not be simulated}}] \
    [list op_fails_p [list mir_p_124 [mirror_p 0 0 {"BSTALL S DC I = V(S,DC) > 0.3 ? 1/0 : 0"}]] \
        {fails {operating point could not be simulated}}] \
    [list output_not_finite [list mir_p_124 [mirror_p 0 0 {"BHUGE S DB I = 1e300*1e300"}]] \
        {fails {out of range}}] \
    [list output_reversed_n [list mir_n_14 [join [list ".subckt mir_n_14 G DB S VSS" \
        "BREF G S I = [law G S]" "BDB S DB I = 4*[law G S]" ".ends"] \n]] \
        {fails {the current of output db_mir_n_14 is not finite or flows the wrong way}}] \
    [list output_open_p [list mir_p_124 [join [list ".subckt mir_p_124 G DB DC S VDD" \
        "BREF S G I = [law S G]" [output BDB DB 2 0 0] "RDC DC S 1e12" ".ends"] \n]] \
        {mir_p_124 {err 100 db 0 dc -100}}] \
    [list three_port_n [list mir_n_14 [join {".subckt mir_n_14 G DB S" "RG G S 1k" "RD DB S 1k" ".ends"} \n]] \
        {fails {Too many parameters for subcircuit type "mir_n_14"}}] \
    [list six_port_p [list mir_p_124 [join {".subckt mir_p_124 G DB DC S VDD X" "RG G S 1k" ".ends"} \n]] \
        {fails {Too few parameters for subcircuit type "mir_p_124"}}] \
    [list missing_n {mir_n_14 ""} {fails {unknown subckt: xmir_n_14}}] \
    [list missing_p {mir_p_124 ""} {fails {unknown subckt: xmir_p_124}}] \
]

# JUDGEMENT
proc judge {expected status text problem} {
    global cells clean printed tolerances
    set wanted [wanted_by_cell $cells $clean $expected]
    judge_figures mirror_ratio $cells $wanted $printed $tolerances {err_pct} $expected $status $text \
        $problem
}

# RUN
start
foreach case $cases {
    lassign $case name standins expected
    set subckts [lmap cell $cells {
        expr {[dict exists $standins $cell] ? [dict get $standins $cell] : [standard $cell]}
    }]
    lassign [simulate mirror_ratio mirror_$name $subckts] status text problem
    tally mirror_ratio $name [judge $expected $status $text $problem]
}
finish
