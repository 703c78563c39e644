#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cells {ccp_n_abba ccp_n_abba2 ccp_p_abba}
set rails {ccp_n_abba VSS ccp_n_abba2 VSS ccp_p_abba VDD}

# Readings of the stand-ins are exact but for the solver, so a reading that is off by more than
# its tolerance is a wrong figure. A cap_pct of 2.0 and one of 2.1 are ten tolerances apart.
set tolerances {
    vos 1.0 signed 1.0 gm 1.0 vgs 0.001
    pct 0.01 cda 0.001 cdb 0.001 cga 0.001 cgb 0.001
}
set printed {
    pair_offset {vos vos_uv signed vid_uv gm gm_us vgs vgs_v}
    pair_balance {pct cap_pct cda cda_ff cdb cdb_ff cga cga_ff cgb cgb_ff}
}

# STAND-INS
proc subckt {cell lines} {
    set rail [dict get $::rails $cell]
    return [join [concat [list ".subckt $cell DA DB GA GB S $rail"] $lines [list ".ends"]] \n]
}

# Each side draws I(D) = I0 + gm * (V(G) - V(S) - 0.1 V - offset) from drain to source in an
# nfet stand-in and I0 + gm * (V(S) - V(G) - 0.1 V + offset) from source to drain in the pfet
# one. I0 is half the bench's tail current, so both sides carry I0 at balance whatever their gm.
# The offset source sits in the gate, so a positive offset on side A must be met by raising GA.
proc core {cell gmA gmB offsetA offsetB {drains {DA DB}}} {
    lassign $drains drainA drainB
    set standing [expr {$cell eq "ccp_n_abba2" ? "20u" : "10u"}]
    if {$cell eq "ccp_p_abba"} {
        return [list \
            "VOFFA GA GAO $offsetA" "VTHA GAT GAO 0.1" \
            "GDA S $drainA S GAT $gmA" "IDA S $drainA $standing" \
            "VOFFB GB GBO $offsetB" "VTHB GBT GBO 0.1" \
            "GDB S $drainB S GBT $gmB" "IDB S $drainB $standing"]
    }
    return [list \
        "VOFFA GA GAO $offsetA" "VTHA GAO GAT 0.1" \
        "GDA $drainA S GAT S $gmA" "IDA $drainA S $standing" \
        "VOFFB GB GBO $offsetB" "VTHB GBO GBT 0.1" \
        "GDB $drainB S GBT S $gmB" "IDB $drainB S $standing"]
}

proc pair {cell gmA gmB offsetA offsetB {drains {DA DB}} {extra {}}} {
    return [subckt $cell [concat [core $cell $gmA $gmB $offsetA $offsetB $drains] $extra]]
}

# Square law with 1 mA/V2, so each side runs at 0.1 V of overdrive and 200 uS at balance
proc square_pair {cell offsetA offsetB} {
    if {$cell eq "ccp_p_abba"} {
        return [subckt $cell [list \
            "BDA S DA I = 1m * pow(max(V(S,GA) - 0.5 + $offsetA, 0), 2)" \
            "BDB S DB I = 1m * pow(max(V(S,GB) - 0.5 + $offsetB, 0), 2)"]]
    }
    return [subckt $cell [list \
        "BDA DA S I = 1m * pow(max(V(GA,S) - 0.5 - $offsetA, 0), 2)" \
        "BDB DB S I = 1m * pow(max(V(GB,S) - 0.5 - $offsetB, 0), 2)"]]
}

proc five_ports {cell} {
    return [join [list \
        ".subckt $cell DA DB GA GB S" \
        "GDA DA S GA S 100u" \
        "GDB DB S GB S 100u" \
        ".ends"] \n]
}

# A balanced core with known total capacitances (fF) on DA, DB, GA and GB. Part of each total is
# coupling to another driven port and part goes to S, so every ac ground has to count.
proc balanced {cell cda cdb cga cgb {extra {}}} {
    set rail [dict get $::rails $cell]
    set lines [core $cell 100u 100u 0 0]
    lappend lines "CDADB DA DB 1f" "CGAGB GA GB 1f" "CDAGA DA GA 0.5f" "CDBGB DB GB 0.5f"
    foreach port {DA DB GA GB} total [list $cda $cdb $cga $cgb] {
        set half [expr {($total - 1.5)/2}]
        lappend lines "C${port}R $port $rail ${half}f" "C${port}S $port S ${half}f"
    }
    return [subckt $cell [concat $lines $extra]]
}

# The same capacitances on all three pairs, and the figures that they must give.
proc balanced_all {cda cdb cga cgb} {
    concat {*}[lmap cell {ccp_n_abba ccp_n_abba2 ccp_p_abba} {
        list $cell [balanced $cell $cda $cdb $cga $cgb]
    }]
}
proc expected_all {figures} {
    concat {*}[lmap cell {ccp_n_abba ccp_n_abba2 ccp_p_abba} {list $cell $figures}]
}

# CASES
# bench, name, stand-ins by cell, and the expected figures by cell or the failure with a piece of
# its message. A cell left out gets the clean stand-in and the clean figures, and an empty
# stand-in leaves its subcircuit out. Offsets and vos are in uV, gm in uS and capacitances in fF.
# Sides of 100 and 150 uS read 2 gmA gmB / (gmA + gmB) = 120 uS. A stall source divides by zero
# at one input (the 1 mV step, or the Newton step at 50 uV), so that op fails. A capacitor of
# 1e305 F draws an infinite current at 1 MHz.
set clean {
    pair_offset {vos 0 signed 0 gm 100 vgs 0.1}
    pair_balance {pct 0 cda 10 cdb 10 cga 10 cgb 10}
}
proc standard {bench cell} {
    if {$bench eq "pair_offset"} {
        return [pair $cell 100u 100u 0 0]
    }
    return [balanced $cell 10 10 10 10]
}

set cases [list \
    [list pair_offset offset_50_a_nfet_b_pfet \
        [list ccp_n_abba [pair ccp_n_abba 100u 100u 50u 0] \
            ccp_n_abba2 [pair ccp_n_abba2 100u 100u 0 50u] \
            ccp_p_abba [pair ccp_p_abba 100u 100u 0 50u]] \
        {ccp_n_abba {vos 50 signed 50} ccp_n_abba2 {vos 50 signed -50} ccp_p_abba {vos 50 signed -50}}] \
    [list pair_offset offset_50_b_nfet_a_pfet \
        [list ccp_n_abba [pair ccp_n_abba 100u 100u 0 50u] \
            ccp_n_abba2 [pair ccp_n_abba2 100u 100u 50u 0] \
            ccp_p_abba [pair ccp_p_abba 100u 100u 50u 0]] \
        {ccp_n_abba {vos 50 signed -50} ccp_n_abba2 {vos 50 signed 50} ccp_p_abba {vos 50 signed 50}}] \
    [list pair_offset offset_a_minus_50 \
        [list ccp_n_abba [pair ccp_n_abba 100u 100u -50u 0] \
            ccp_p_abba [pair ccp_p_abba 100u 100u -50u 0]] \
        {ccp_n_abba {vos 50 signed -50} ccp_p_abba {vos 50 signed -50}}] \
    [list pair_offset unequal_gm_zero_offset \
        [list ccp_n_abba [pair ccp_n_abba 100u 150u 0 0] \
            ccp_p_abba [pair ccp_p_abba 100u 150u 0 0]] \
        {ccp_n_abba {vos 0 signed 0 gm 120} ccp_p_abba {vos 0 signed 0 gm 120}}] \
    [list pair_offset unequal_gm_zero_offset_swapped \
        [list ccp_n_abba [pair ccp_n_abba 150u 100u 0 0] \
            ccp_p_abba [pair ccp_p_abba 150u 100u 0 0]] \
        {ccp_n_abba {vos 0 signed 0 gm 120} ccp_p_abba {vos 0 signed 0 gm 120}}] \
    [list pair_offset unequal_gm_offset_a_50 \
        [list ccp_n_abba [pair ccp_n_abba 100u 150u 50u 0] \
            ccp_p_abba [pair ccp_p_abba 100u 150u 50u 0]] \
        {ccp_n_abba {vos 50 signed 50 gm 120} ccp_p_abba {vos 50 signed 50 gm 120}}] \
    [list pair_offset unequal_gm_offset_b_50_swapped \
        [list ccp_n_abba [pair ccp_n_abba 150u 100u 0 50u] \
            ccp_p_abba [pair ccp_p_abba 150u 100u 0 50u]] \
        {ccp_n_abba {vos 50 signed -50 gm 120} ccp_p_abba {vos 50 signed -50 gm 120}}] \
    [list pair_offset square_law_offset_a_5_mv \
        [list ccp_n_abba [square_pair ccp_n_abba 5m 0] \
            ccp_p_abba [square_pair ccp_p_abba 5m 0]] \
        {ccp_n_abba {vos 5000 signed 5000 gm 200 vgs 0.6025}
         ccp_p_abba {vos 5000 signed 5000 gm 200 vgs 0.5975}}] \
    [list pair_offset square_law_offset_b_5_mv \
        [list ccp_n_abba [square_pair ccp_n_abba 0 5m] \
            ccp_p_abba [square_pair ccp_p_abba 0 5m]] \
        {ccp_n_abba {vos 5000 signed -5000 gm 200 vgs 0.6025}
         ccp_p_abba {vos 5000 signed -5000 gm 200 vgs 0.5975}}] \
    [list pair_offset crossed_drains \
        [list ccp_n_abba [pair ccp_n_abba 100u 100u 50u 0 {DB DA}]] \
        {fails {differential gm of ccp_n_abba is not positive}}] \
    [list pair_offset crossed_drains_pfet \
        [list ccp_p_abba [pair ccp_p_abba 100u 100u 50u 0 {DB DA}]] \
        {fails {differential gm of ccp_p_abba is not positive}}] \
    [list pair_offset op_fails_at_step \
        [list ccp_n_abba [pair ccp_n_abba 100u 100u 0 0 {DA DB} {"BSTALL S VSS I = V(GA,GB) > 0.5m ? 1/0 : 0"}]] \
        {fails {operating point could not be simulated}}] \
    [list pair_offset op_fails_at_newton \
        [list ccp_n_abba [pair ccp_n_abba 100u 100u 50u 0 {DA DB} {"BSTALL S VSS I = abs(V(GA,GB) - 50u) < 1u ? 1/0 : 0"}]] \
        {fails {operating point could not be simulated}}] \
    [list pair_offset five_port_subckt [list ccp_n_abba [five_ports ccp_n_abba]] \
        {fails {Too many parameters for subcircuit type "ccp_n_abba"}}] \
    [list pair_offset missing_subckt {ccp_n_abba ""} {fails {unknown subckt: xccp_n_abba}}] \
    [list pair_offset missing_subckt_pfet {ccp_p_abba ""} {fails {unknown subckt: xccp_p_abba}}] \
    \
    [list pair_balance balance_equal_sides {} {}] \
    [list pair_balance balance_drains_2_0_larger_on_a [balanced_all 10.1 9.9 10 10] \
        [expected_all {pct 2.0 cda 10.1 cdb 9.9}]] \
    [list pair_balance balance_drains_2_0_larger_on_b [balanced_all 9.9 10.1 10 10] \
        [expected_all {pct 2.0 cda 9.9 cdb 10.1}]] \
    [list pair_balance balance_gates_2_1_larger_on_a [balanced_all 10 10 10.105 9.895] \
        [expected_all {pct 2.1 cga 10.105 cgb 9.895}]] \
    [list pair_balance balance_gates_2_1_larger_on_b [balanced_all 10 10 9.895 10.105] \
        [expected_all {pct 2.1 cga 9.895 cgb 10.105}]] \
    [list pair_balance balance_gates_greater \
        [list ccp_n_abba [balanced ccp_n_abba 10.05 9.95 10.15 9.85] \
            ccp_p_abba [balanced ccp_p_abba 9.95 10.05 9.85 10.15]] \
        {ccp_n_abba {pct 3.0 cda 10.05 cdb 9.95 cga 10.15 cgb 9.85}
         ccp_p_abba {pct 3.0 cda 9.95 cdb 10.05 cga 9.85 cgb 10.15}}] \
    [list pair_balance balance_drains_greater \
        [list ccp_n_abba [balanced ccp_n_abba 10.15 9.85 10.05 9.95] \
            ccp_p_abba [balanced ccp_p_abba 9.85 10.15 9.95 10.05]] \
        {ccp_n_abba {pct 3.0 cda 10.15 cdb 9.85 cga 10.05 cgb 9.95}
         ccp_p_abba {pct 3.0 cda 9.85 cdb 10.15 cga 9.95 cgb 10.05}}] \
    [list pair_balance balance_cells_apart \
        [list ccp_n_abba [balanced ccp_n_abba 10.1 9.9 10 10] \
            ccp_p_abba [balanced ccp_p_abba 10 10 10.15 9.85]] \
        {ccp_n_abba {pct 2.0 cda 10.1 cdb 9.9} ccp_p_abba {pct 3.0 cga 10.15 cgb 9.85}}] \
    [list pair_balance balance_negative_drain_a \
        [list ccp_n_abba [balanced ccp_n_abba -1 10 10 10]] \
        {fails {capacitance of da in ccp_n_abba is not positive and finite}}] \
    [list pair_balance balance_drain_a_not_finite \
        [list ccp_p_abba [balanced ccp_p_abba 10 10 10 10 {"CHUGE DA VDD 1e305"}]] \
        {fails {capacitance of da in ccp_p_abba is not positive and finite}}] \
    [list pair_balance balance_gate_b_open \
        [list ccp_n_abba [subckt ccp_n_abba [concat [core ccp_n_abba 100u 100u 0 0] \
            {"CDA DA VSS 10f" "CDB DB VSS 10f" "CGA GA VSS 10f"}]]] \
        {fails {capacitance of gb in ccp_n_abba is not positive and finite}}] \
    [list pair_balance balance_gate_b_tied_to_source \
        [list ccp_n_abba [balanced ccp_n_abba 10 10 10 10 {"VTIE GB S 0"}]] \
        {fails {gb of ccp_n_abba is not driven alone}}] \
    [list pair_balance balance_five_port_subckt [list ccp_n_abba [five_ports ccp_n_abba]] \
        {fails {Too many parameters for subcircuit type "ccp_n_abba"}}] \
    [list pair_balance balance_missing_subckt {ccp_p_abba ""} {fails {unknown subckt: xccp_p_abba}}] \
]

# JUDGEMENT
# Returns "" for a pass, else the reason. pair_offset also prints ccp_n_abba's signed offset ahead
# of the cells, as the one value a run that pair_sigma takes.
proc judge {bench expected status text problem} {
    global cells clean printed tolerances
    set judged [expr {$bench eq "pair_offset" ? {vos_uv vos_signed_uv} : {cap_pct}}]
    set names {}
    set clean_by_cell {}
    foreach cell $cells {
        dict set names $cell [dict get $printed $bench]
        dict set clean_by_cell $cell [dict get $clean $bench]
    }
    set wanted [wanted_by_cell $cells $clean_by_cell $expected]
    set why [judge_figures $bench $cells $wanted $names $tolerances $judged $expected $status $text \
        $problem found]
    if {$why ne "" || [lindex $expected 0] eq "fails"} {
        return $why
    }
    if {[catch {
        set extra [dict get $found run]
        if {$bench eq "pair_offset"} {
            set first [one $extra vos_signed_uv "the run"]
            set own [one [dict get $found ccp_n_abba] vid_uv ccp_n_abba]
            if {$first != $own} {
                error "vos_signed_uv $first is not ccp_n_abba's signed offset $own"
            }
            dict unset extra vos_signed_uv
        }
        if {[dict size $extra] > 0} {
            error "figures ahead of the first cell: [dict keys $extra]"
        }
    } why]} {
        return $why
    }
    return ""
}

# RUN
# A cell left out of a case gets the clean stand-in, and an empty stand-in leaves it out.
start
foreach case $cases {
    lassign $case bench name standins expected
    set subckts [lmap cell $cells {
        expr {[dict exists $standins $cell] ? [dict get $standins $cell] : [standard $bench $cell]}
    }]
    lassign [simulate $bench $name $subckts] status text problem
    tally $bench $name [judge $bench $expected $status $text $problem]
}
finish
