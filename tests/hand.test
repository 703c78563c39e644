# The DNL of idac_n5 by hand from its cells' currents in one operating point, against idac_lin.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]
set cases [file join $root tests cases hand]
set scratch [file join $root build test hand]
set vdd 1.4 ;# V, every corner of signoff/tiles.limits.toml
cd $root
source [file join $root benches selftest common.tcl]

# OUT and OUTB sit low enough that every cell is in triode. Bit 0's switches are twice as wide
# for their current as the others, so bit 0's cell keeps more of its drain voltage and its
# current stands out from the binary weight.
set vout 0.1 ;# V

# HELPERS
# Cell fingers of a DAC netlist by bit: gate G, source S, drain Ck. Bit k must hold 2^k times
# the fingers of bit 0.
proc cell_fingers {path cell} {
    set inside 0
    set found {}
    foreach line [split [extfile::slurp $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            lassign $line name drain gate source body model
            if {![string match sky130_fd_pr__* $model]} {
                error "$path: $name has no kit model after four nodes: $line"
            }
            if {$gate eq "G" && $source eq "S" && [regexp {^C([0-4])$} $drain -> bit]} {
                dict lappend found $bit [list $name $model]
            }
        }
    }
    if {$inside != 2} {
        error "$path: no subcircuit $cell"
    }
    foreach bit {0 1 2 3 4} {
        set count [expr {[dict exists $found $bit] ? [llength [dict get $found $bit]] : 0}]
        set want [expr {(1 << $bit)*[llength [dict get $found 0]]}]
        if {$count == 0 || $count != $want} {
            error "$path: bit $bit has $count cell fingers, not $want"
        }
    }
    return $found
}

# DNL and INL from the five bit currents. The step into a code turns bit j on and the bits
# below it off, so every step of bit j is I_j - (I_0 + ... + I_(j-1)), and the DNL of bit j is
# that step over the LSB, less one. The first bit of the greatest magnitude is kept.
proc linearity {bits} {
    set lsb [expr {[tcl::mathop::+ {*}$bits]/31.0}]
    set dnl 0.0
    set signed 0.0
    set below 0.0
    foreach current $bits {
        set step [expr {($current - $below)/$lsb - 1}]
        if {abs($step) > $dnl} {
            set dnl [expr {abs($step)}]
            set signed $step
        }
        set below [expr {$below + $current}]
    }
    set inl 0.0
    for {set code 0} {$code < 32} {incr code} {
        set sum 0.0
        foreach current $bits k {0 1 2 3 4} {
            if {$code >> $k & 1} {
                set sum [expr {$sum + $current}]
            }
        }
        set inl [expr {max($inl, abs($sum/$lsb - $code))}]
    }
    return [dict create dnl $dnl signed $signed inl $inl lsb $lsb]
}

proc rounded {values} {
    dict map {key value} $values {format %.6f $value}
}

# HAND CALCULATION
test hand-1.0 {one step of bit 4 at 16.11 units} -body {
    dict remove [rounded [linearity {1 2 4 8 16.11}]] lsb
} -result {dnl 0.106075 signed 0.106075 inl 0.053038}

test hand-1.1 {two unequal steps, the greater first} -body {
    rounded [linearity {0.9 2.15 4.05 7.95 15.95}]
} -result {dnl 0.250000 signed 0.250000 inl 0.200000 lsb 1.000000}

test hand-1.2 {two unequal steps, the greater last and negative} -body {
    rounded [linearity {0.96 2.11 4.07 7.89 15.97}]
} -result {dnl 0.250000 signed -0.250000 inl 0.180000 lsb 1.000000}

test hand-1.3 {cell fingers by bit, with the reference, switches and dummy left out} -body {
    set found [cell_fingers [file join $cases binary.spice] idac_n5]
    lmap bit {0 1 2 3 4} {llength [dict get $found $bit]}
} -result {1 2 4 8 16}

test hand-1.4 {a bit with one finger short fails} -body {
    cell_fingers [file join $cases bit3_short.spice] idac_n5
} -returnCodes error -match glob -result {*bit 3 has 7 cell fingers, not 8}

test hand-1.5 {a finger line without its body node fails} -body {
    cell_fingers [file join $cases garbled.spice] idac_n5
} -returnCodes error -match glob -result {*XC2_9 has no kit model after four nodes*}

test hand-1.6 {a netlist without the subcircuit fails} -body {
    cell_fingers [file join $cases binary.spice] idac_n6
} -returnCodes error -match glob -result {*no subcircuit idac_n6}

# AGAINST IDAC_LIN
# One op of the intended netlist with every bit on, at tt and 27 C, gives each cell finger's
# drain current. The bench runs on the same netlist and conditions through signoff sim.
proc bench_figures {} {
    global vout
    if {[catch {exec signoff sim -j 1 signoff/tiles.toml idac_lin --schematic --corner tt \
            --samples 0 --at temp=27 --at vout=$vout 2>@1} output]} {
        error "signoff sim idac_lin failed: $output"
    }
    set logs [glob -nocomplain [file join build signoff tiles.sim.idac_lin spec idac_lin * run.log]]
    if {[llength $logs] != 1} {
        error "expected one run log of idac_lin, found [llength $logs]"
    }
    lassign [figures idac_lin [extfile::slurp [lindex $logs 0]]] order found
    if {$order ne "idac_n5"} {
        error "idac_lin printed the cells '$order'"
    }
    set values [dict get $found idac_n5]
    return [dict create dnl [one $values dnl_lsb idac_n5] signed [one $values dnl_signed_lsb idac_n5] \
        inl [one $values inl_lsb idac_n5] lsb [expr {[one $values lsb_ua idac_n5]*1e-6}]]
}

proc hand_figures {} {
    global root scratch vdd vout env
    set netlist [file join $root spice idac_n5.spice]
    set fingers [cell_fingers $netlist idac_n5]
    if {![regexp -line {^\.param .*\miunit=([0-9.]+)u\M} [extfile::slurp [file join $root benches idac_lin.sp]] \
            -> unit]} {
        error "no iunit in the .param line of idac_lin"
    }

    set lines [list "* idac_n5 with every bit on, written by tests/hand.test" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" ".include $netlist" \
        "xidac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 0 0 idac_n5" \
        "VDD VDD 0 $vdd" "IREF VDD G ${unit}u" "VOUT OUT 0 $vout" "VOUTB OUTB 0 $vout"]
    foreach k {0 1 2 3 4} {
        lappend lines "VB$k B$k 0 $vdd" "VBN$k BN$k 0 0"
    }
    lappend lines ".control" "set num_threads=1" "set strict_errorhandling" "op"
    dict for {bit list} $fingers {
        foreach finger $list {
            lassign $finger name model
            lappend lines "print @m.xidac_n5.[string tolower $name].m$model\[id\]"
        }
    }
    lappend lines ".endc" ".end"

    file delete -force $scratch
    file mkdir $scratch
    set deck [file join $scratch fingers.sp]
    set log [file join $scratch fingers.log]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    cd $scratch
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $root
    if {$status} {
        error "ngspice failed on $deck: $message"
    }

    set drains {}
    foreach line [split [extfile::slurp $log] \n] {
        if {[regexp {^@m\.xidac_n5\.(\S+)\.m\S+\[id\]\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set drains $name $value
        }
    }
    set bits {}
    dict for {bit list} $fingers {
        set sum 0.0
        foreach finger $list {
            set name [string tolower [lindex $finger 0]]
            if {![dict exists $drains $name] || ![string is double -strict [dict get $drains $name]]} {
                error "no drain current of $name in $log"
            }
            set sum [expr {$sum + [dict get $drains $name]}]
        }
        lappend bits $sum
    }
    puts [format "idac_n5, tt, 27 C, OUT at %.2f V: bit currents %s uA" $vout \
        [join [lmap current $bits {format %.4f [expr {$current*1e6}]}] ", "]]
    return [linearity $bits]
}

test hand-2.0 {idac_lin: DNL and INL of idac_n5 at tt, 27 C with OUT low, against its cells' currents} -body {
    set bench [bench_figures]
    set hand [hand_figures]
    puts [format "idac_n5: DNL %+.5f LSB, INL %.5f LSB, LSB %.4f uA by hand; DNL %+.5f LSB, INL %.5f LSB, LSB %.4f uA in idac_lin" \
        [dict get $hand signed] [dict get $hand inl] [expr {[dict get $hand lsb]*1e6}] \
        [dict get $bench signed] [dict get $bench inl] [expr {[dict get $bench lsb]*1e6}]]
    set within {}
    lappend within [expr {[dict get $hand dnl] >= 0.01}]
    foreach key {dnl signed inl lsb} {
        set allowed [expr {0.02*abs([dict get $hand $key])}]
        lappend within [expr {abs([dict get $bench $key] - [dict get $hand $key]) <= $allowed}]
    }
    set within
} -result {1 1 1 1 1}

cleanupTests
