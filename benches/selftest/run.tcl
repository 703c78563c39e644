#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
set bench [file join $root benches pair_offset.sp]
set work [file join $root build selftest]
set limit 100.0 ;# uV, max of the pair_offset row
set tolerance 1.0 ;# uV

# STAND-INS
# Each side draws I(D) = 10 uA + gm * (V(G) - V(S) - 0.1 V - offset), so both sides carry 10 uA
# at balance whatever their gm. The offset source sits in the gate, so a positive offset on side A
# must be met by raising GA.
proc pair {gmA gmB offsetA offsetB {drains {DA DB}} {extra {}}} {
    lassign $drains drainA drainB
    set lines [list \
        ".subckt ccp_n_abba DA DB GA GB S VSS" \
        "VOFFA GA GAO $offsetA" \
        "VTHA GAO GAT 0.1" \
        "GDA $drainA S GAT S $gmA" \
        "IDA $drainA S 10u" \
        "VOFFB GB GBO $offsetB" \
        "VTHB GBO GBT 0.1" \
        "GDB $drainB S GBT S $gmB" \
        "IDB $drainB S 10u"]
    return [join [concat $lines $extra [list ".ends"]] \n]
}

# Square law with 1 mA/V2, so each side runs at 0.1 V of overdrive and 200 uS at balance
proc square_pair {offsetA offsetB} {
    return [join [list \
        ".subckt ccp_n_abba DA DB GA GB S VSS" \
        "BDA DA S I = 1m * pow(max(V(GA,S) - 0.5 - $offsetA, 0), 2)" \
        "BDB DB S I = 1m * pow(max(V(GB,S) - 0.5 - $offsetB, 0), 2)" \
        ".ends"] \n]
}

proc five_ports {} {
    return [join [list \
        ".subckt ccp_n_abba DA DB GA GB S" \
        "GDA DA S GA S 100u" \
        "GDB DB S GB S 100u" \
        ".ends"] \n]
}

# CASES
# name, stand-in, expected figures (vos and signed in uV, gm in uS) or fails
# Sides of 100 and 150 uS read 2 gmA gmB / (gmA + gmB) = 120 uS. A stall source divides by zero at
# one input (the 1 mV step, or the Newton step at 50 uV), so that op fails.
set cases [list \
    [list offset_a_plus_50 [pair 100u 100u 50u 0] {vos 50 signed 50 gm 100}] \
    [list offset_b_plus_50 [pair 100u 100u 0 50u] {vos 50 signed -50 gm 100}] \
    [list offset_a_minus_50 [pair 100u 100u -50u 0] {vos 50 signed -50 gm 100}] \
    [list offset_a_101_past_limit [pair 100u 100u 101u 0] {vos 101 signed 101 over 1}] \
    [list offset_b_99_within_limit [pair 100u 100u 0 99u] {vos 99 signed -99 over 0}] \
    [list unequal_gm_zero_offset [pair 100u 150u 0 0] {vos 0 signed 0 gm 120}] \
    [list unequal_gm_zero_offset_swapped [pair 150u 100u 0 0] {vos 0 signed 0 gm 120}] \
    [list unequal_gm_offset_a_50 [pair 100u 150u 50u 0] {vos 50 signed 50 gm 120}] \
    [list unequal_gm_offset_b_50_swapped [pair 150u 100u 0 50u] {vos 50 signed -50 gm 120}] \
    [list square_law_offset_a_5_mv [square_pair 5m 0] {vos 5000 signed 5000}] \
    [list square_law_offset_b_5_mv [square_pair 0 5m] {vos 5000 signed -5000}] \
    [list crossed_drains [pair 100u 100u 50u 0 {DB DA}] {fails 1}] \
    [list op_fails_at_step [pair 100u 100u 0 0 {DA DB} {"BSTALL S VSS I = V(GA,GB) > 0.5m ? 1/0 : 0"}] {fails 1}] \
    [list op_fails_at_newton [pair 100u 100u 50u 0 {DA DB} {"BSTALL S VSS I = abs(V(GA,GB) - 50u) < 1u ? 1/0 : 0"}] {fails 1}] \
    [list five_port_subckt [five_ports] {fails 1}] \
    [list missing_subckt "" {fails 1}] \
]

# SIMULATION
# The wrapper stands where signoff puts its header and cells, ahead of the bench less its title.
proc simulate {name standin} {
    global bench work
    set channel [open $bench]
    set body [split [read $channel] \n]
    close $channel
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "* selftest $name\n.param vdd=1.4\n$standin"
    puts $channel [join [lrange $body 1 end] \n]
    close $channel

    set log [file join $work $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list none "" "ngspice did not run: $message"]
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [list $status $text ""]
}

proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(vos_uv|vos_signed_uv|gm_us)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc first_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|too (many|few) parameters)} $line]} {
            return [string trim $line]
        }
    }
    return "no error line"
}

# JUDGEMENT
# Returns "" for a pass, else the reason.
proc judge {expected status text problem} {
    global limit tolerance
    if {$problem ne ""} {
        return $problem
    }
    set found [figures $text]
    if {[dict exists $expected fails]} {
        if {$status == 0} {
            return "ngspice exited with 0"
        }
        if {[dict exists $found vos_uv]} {
            return "exited with $status but printed vos_uv = [dict get $found vos_uv]"
        }
        return ""
    }
    if {$status != 0} {
        return "ngspice exited with $status: [first_error $text]"
    }
    set read {}
    foreach {key name} {vos vos_uv signed vos_signed_uv gm gm_us} {
        if {![dict exists $found $name]} {
            return "no line '$name = number'"
        }
        set values [dict get $found $name]
        if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
            return "$name was printed as '[join $values {, }]', not one number"
        }
        dict set read $key [lindex $values 0]
    }
    foreach key {vos signed gm} {
        if {[dict exists $expected $key]} {
            set want [dict get $expected $key]
            set got [dict get $read $key]
            if {abs($got - $want) > $tolerance} {
                return "$key reads $got, expected $want within $tolerance"
            }
        }
    }
    if {[dict exists $expected over]} {
        set over [expr {[dict get $read vos] > $limit}]
        if {$over != [dict get $expected over]} {
            return "vos_uv [dict get $read vos] is [expr {$over ? {above} : {not above}}] the $limit uV limit"
        }
    }
    return ""
}

# RUN
# ngspice starts with the settings that signoff gives it, one thread included.
file mkdir $work
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
close $channel
set env(SPICE_USERINIT_DIR) $work
cd $work

set passed 0
set failed 0
if {![file readable $bench]} {
    puts "FAIL bench: cannot read $bench"
    incr failed
    set cases {}
}
foreach case $cases {
    lassign $case name standin expected
    lassign [simulate $name $standin] status text problem
    set why [judge $expected $status $text $problem]
    if {$why eq ""} {
        puts "ok $name"
        incr passed
    } else {
        puts "FAIL $name: $why"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
