# The DNL of idac_n5 from its cell fingers' currents in one operating point, against idac_lin.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]
source [file join $root design review dac_fingers.tcl]
set cases [file join $root tests cases idac_cells]
set scratch [file join $root build test idac_cells]
set vdd 1.4 ;# V, every corner of signoff/tiles.limits.toml
cd $root
source [file join $root benches selftest common.tcl]

# HELPERS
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

# DNL ARITHMETIC
test hand-1.0 {one step of bit 4 at 16.11 units} -body {
    dict remove [rounded [linearity {1 2 4 8 16.11}]] lsb
} -result {dnl 0.106075 signed 0.106075 inl 0.053038}

test hand-1.1 {two unequal steps, the greater first} -body {
    rounded [linearity {0.9 2.15 4.05 7.95 15.95}]
} -result {dnl 0.250000 signed 0.250000 inl 0.200000 lsb 1.000000}

test hand-1.2 {two unequal steps, the greater last and negative} -body {
    rounded [linearity {0.96 2.11 4.07 7.89 15.97}]
} -result {dnl 0.250000 signed -0.250000 inl 0.180000 lsb 1.000000}

# FINGERS BY BIT
test hand-1.3 {cell fingers by bit, with the reference, switches and dummy left out} -body {
    set found [dacfingers::find [file join $cases binary.spice] idac_n5]
    lmap bit {0 1 2 3 4} {llength [dict get $found $bit]}
} -result {1 2 4 8 16}

test hand-1.4 {a bit with one finger short fails} -body {
    dacfingers::find [file join $cases bit3_short.spice] idac_n5
} -returnCodes error -match glob -result {*bit 3 has 7 cell fingers, not 8}

test hand-1.5 {a finger line without its body node fails} -body {
    dacfingers::find [file join $cases garbled.spice] idac_n5
} -returnCodes error -match glob -result {*XC2_9 has no kit model after four nodes*}

test hand-1.6 {a netlist without the subcircuit fails} -body {
    dacfingers::find [file join $cases binary.spice] idac_n6
} -returnCodes error -match glob -result {*no subcircuit idac_n6}


test hand-1.7 {fingers of an rc extraction found by their terminals, one written source first} -body {
    set found [dacfingers::find [file join $cases extracted.spice] idac_n5]
    set reversed {}
    dict for {group fingers} $found {
        foreach finger $fingers {
            if {[lindex $finger 4] < 0} {lappend reversed $group {*}[lrange $finger 0 0] {*}[lrange $finger 2 3]}
        }
    }
    list [dict keys $found] [lmap group [dict keys $found] {llength [dict get $found $group]}] $reversed
} -result {{reference 0 1 2 3 4} {1 1 2 4 8 16} {2 X8 c2__a_1531_836t35 S__label13xt33}}

test hand-1.8 {the same with the cell nets labelled} -body {
    set found [dacfingers::find [file join $cases labelled.spice] idac_n5]
    lmap group [dict keys $found] {llength [dict get $found $group]}
} -result {1 1 2 4 8 16}

test hand-1.9 {a cell net that meets no on switch fails} -body {
    dacfingers::find [file join $cases unswitched.spice] idac_n5
} -returnCodes error -match glob -result {*cell net c2 meets no on switch}

test hand-1.10 {a cell net on the on switches of two bits fails} -body {
    dacfingers::find [file join $cases two_bits.spice] idac_n5
} -returnCodes error -match glob -result {*cell net c1 meets the on switches of bits 1 and 2}

test hand-1.11 {a missing netlist fails} -body {
    dacfingers::find [file join $cases absent.spice] idac_n5
} -returnCodes error -match glob -result {couldn't open*absent.spice*}

test hand-1.12 {pieces of S in an rc extraction, without the pin node} -body {
    set pieces [dacfingers::source_pieces [file join $cases extracted.spice] idac_n5]
    list [llength $pieces] [lsearch -exact $pieces S]
} -result {32 -1}

test hand-1.13 {an intended netlist has no pieces of S} -body {
    dacfingers::source_pieces [file join $cases binary.spice] idac_n5
} -returnCodes error -match glob -result {*net S of idac_n5 comes in no pieces}

test hand-1.14 {the review deck's include averages each group's source nodes and lists the pieces of S} -body {
    set lines [split [dacfingers::include [file join $cases extracted.spice] idac_n5 xidac_n5] \n]
    set bit2 [lsearch -all -inline -glob $lines "let vs_bit2 = *"]
    set listed 0
    foreach line [lsearch -all -inline -glob $lines "set source_pieces = ( \$source_pieces *"] {
        incr listed [expr {[llength $line] - 6}]
    }
    list [llength $bit2] [string match *v(xidac_n5.s__label13xt33)* [lindex $bit2 0]] [lindex $bit2 end] $listed
} -result {2 1 {let vs_bit2 = vs_bit2/4} 32}

# SECOND SIMULATIONS
# ngspice runs with the start file of signoff's runs, hsa compatibility mode included, because
# the DAC's full scale moves between modes by more than the DNL being compared.
proc start_file {folder} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root design review hsa.spiceinit] [file join $folder .spiceinit]
}

# A value of the bench's .param line as written, such as 5u
proc bench_parameter {name} {
    global root
    if {![regexp -line "^\\.param .*\\m$name=(\\S+)" [extfile::slurp [file join $root benches idac_lin.sp]] \
            -> value]} {
        error "no $name in the .param line of idac_lin"
    }
    return $value
}

# idac_lin through signoff sim, one run, figures in LSB and A
proc bench_figures {out args} {
    if {[catch {exec signoff sim -j 1 --out $out signoff/tiles.toml idac_lin --samples 0 {*}$args \
            2>@1} output]} {
        error "signoff sim idac_lin failed: $output"
    }
    set logs [glob -nocomplain [file join $out spec idac_lin * run.log]]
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

# One op of a netlist with every bit on, wired as idac_lin wires it. Returns each bit's current,
# the sum of its cell fingers' currents from the cell net into S.
proc bit_currents {netlist corner temp vout folder} {
    global vdd env
    set fingers [dacfingers::find $netlist idac_n5]
    set lines [list "* idac_n5 with every bit on, written by tests/idac_cells.test" \
        ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $corner" \
        ".temp $temp" ".options klu" ".include $netlist" \
        "xidac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 VSS VSS idac_n5" \
        "VSUB VSS 0 0" "VDD VDD 0 $vdd" "IREF VDD G [bench_parameter iunit]" \
        "VOUT OUT 0 $vout" "VOUTB OUTB 0 $vout"]
    foreach k {0 1 2 3 4} {
        lappend lines "VB$k B$k 0 $vdd" "VBN$k BN$k 0 0"
    }
    lappend lines ".control" "set strict_errorhandling" "op"
    foreach bit {0 1 2 3 4} {
        foreach finger [dict get $fingers $bit] {
            lassign $finger name model
            lappend lines "print @m.xidac_n5.[string tolower $name].m$model\[id\]"
        }
    }
    lappend lines ".endc" ".end"

    start_file $folder
    set deck [file join $folder fingers.sp]
    set log [file join $folder fingers.log]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set saved [pwd]
    set env(SPICE_USERINIT_DIR) $folder
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $saved
    unset env(SPICE_USERINIT_DIR)
    if {$status} {
        error "ngspice failed on $deck: $message"
    }

    # A finger written source first reads its current negative.
    set drains {}
    foreach line [split [extfile::slurp $log] \n] {
        if {[regexp {^@m\.xidac_n5\.(\S+)\.m\S+\[id\]\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set drains $name $value
        }
    }
    set bits {}
    foreach bit {0 1 2 3 4} {
        set sum 0.0
        foreach finger [dict get $fingers $bit] {
            lassign $finger name model drain source sign
            set name [string tolower $name]
            if {![dict exists $drains $name] || ![string is double -strict [dict get $drains $name]]} {
                error "no drain current of $name in $log"
            }
            set current [expr {$sign*[dict get $drains $name]}]
            if {$current <= 0} {
                error "$name of bit $bit carries [dict get $drains $name] A from $drain to $source in $log"
            }
            set sum [expr {$sum + $current}]
        }
        lappend bits $sum
    }
    return $bits
}

# A figure agrees when it lies within the fraction of the bench's magnitude.
proc agrees {bench figure fraction} {
    expr {abs($bench - $figure) <= $fraction*abs($bench)}
}

proc report {label bits hand bench} {
    puts [format "%s: bit currents %s uA" $label \
        [join [lmap current $bits {format %.4f [expr {$current*1e6}]}] ", "]]
    foreach {source values} [list "the cell fingers" $hand "idac_lin" $bench] {
        puts [format "%s: DNL %+.6f LSB, INL %.6f LSB, LSB %.5f uA from %s" $label \
            [dict get $values signed] [dict get $values inl] [expr {[dict get $values lsb]*1e6}] $source]
    }
}

test resim-1.0 {a DNL 9 % off agrees and one 11 % off does not, in both directions} -body {
    lmap figure {-1.09 -1.11 -0.91 -0.89} {agrees -1.0 $figure 0.1}
} -result {1 0 1 0}

test resim-1.1 {a DNL of twice or half the bench's, or of the other sign, does not agree} -body {
    lmap figure {-2.0 -0.5 1.0} {agrees -1.0 $figure 0.1}
} -result {0 0 0}

# OUT and OUTB sit at 0.1 V, where every cell is in triode. Bit 0's switches are twice as wide for
# their current as the others, so bit 0's cell keeps more of its drain voltage and its current
# stands out from the binary weight. Only the DNL arithmetic is independent of the bench here.
test resim-2.0 {idac_lin with OUT at 0.1 V on the intended netlist at tt, 27 C, against a second simulation of that netlist} -body {
    set vout 0.1
    set bench [bench_figures [file join $scratch bench_intended] --schematic --corner tt \
        --at temp=27 --at vout=$vout]
    set bits [bit_currents [file join $root spice idac_n5.spice] tt 27 $vout [file join $scratch intended]]
    set hand [linearity $bits]
    report "idac_n5 as intended, tt, 27 C, OUT at $vout V" $bits $hand $bench
    set within {}
    lappend within [expr {[dict get $hand dnl] >= 0.01}]
    foreach key {dnl signed inl lsb} {
        set allowed [expr {0.02*abs([dict get $hand $key])}]
        lappend within [expr {abs([dict get $bench $key] - [dict get $hand $key]) <= $allowed}]
    }
    set within
} -result {1 1 1 1 1}

# The extraction's fingers are found by their terminals in the netlist that signoff extract
# writes. Every cell is saturated at the bench's own OUT level, and the cells' currents do not
# depend on the code, so the sums of one op give every step. The kit's ss section takes the
# nominal resistors and capacitors where signoff's ss corner takes the high ones, and the
# extraction holds neither. A DNL off by 10 % fails, so a factor of 2 or a swapped sign does.
test resim-3.0 {idac_lin at its own OUT level on the rc extraction at ss, 0 C, against the cell fingers' currents of one op of the extraction} -body {
    set out [file join $scratch extract]
    if {[catch {exec signoff extract -j 1 --out $out signoff/tiles.toml idac_n5 2>@1} output]} {
        error "signoff extract idac_n5 failed: $output"
    }
    set vout [bench_parameter vout]
    set bench [bench_figures [file join $scratch bench_extracted] --corner ss --at temp=0]
    set bits [bit_currents [file join $root build extracted idac_n5.spice] ss 0 $vout \
        [file join $scratch extracted]]
    set hand [linearity $bits]
    report "idac_n5 extracted, ss, 0 C, OUT at $vout V" $bits $hand $bench
    list [agrees [dict get $bench signed] [dict get $hand signed] 0.1] \
        [agrees [dict get $bench lsb] [dict get $hand lsb] 0.01]
} -result {1 1}

cleanupTests
