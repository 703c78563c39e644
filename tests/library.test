# Leaf properties, lengths on the grid, and the intended netlist.
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {dict pattern grid netlist ring strap} {
    source [file join $root tiles $file.tcl]
}

proc cell {name} {
    global root
    tiles::dict::validate [tiles::dict::load [file join $root cells $name.tcl]] tiles::grid::unit $name
}

proc lines {d} {
    return [tiles::netlist::[dict get $d prim] $d]
}

# GRID
test grid-1.0 {lengths become 0.005 um units} -body {
    list [tiles::grid::units 1.5] [tiles::grid::units -0.4] [tiles::grid::um 341]
} -result {300 -80 1.705}

test grid-1.1 {a length off the 0.005 um grid fails} -body {
    tiles::grid::units 0.1234
} -returnCodes error -result {0.1234 um is off the 0.005 um grid}

test grid-1.2 {a length that is no number fails} -body {
    tiles::grid::units 1.0um
} -returnCodes error -result {not a length: 1.0um}

test grid-2.0 {nlvt_u: pitch, box and pins from its property lines} -body {
    set leaf [tiles::grid::leaf nlvt_u]
    list [dict get $leaf pitch] [dict get $leaf box] [dict get $leaf pins G] [dict get $leaf device]
} -result {{300 400} {0 -100 300 300} {120 -100 180 -40} sky130_fd_pr__nfet_01v8_lvt}

test grid-2.0.1 {nlvt_u: the top pins are the bottom ones mirrored about the diffusion's centre} -body {
    set leaf [tiles::grid::leaf nlvt_u]
    set mirrored {}
    dict for {pin box} [dict get $leaf pins] {
        lassign $box x0 y0 x1 y1
        lappend mirrored $pin [list $x0 [expr {200 - $y1}] $x1 [expr {200 - $y0}]]
    }
    expr {$mirrored eq [dict get $leaf pins_top]}
} -result 1

test grid-2.1 {plvt_u is twice as wide and taller} -body {
    set leaf [tiles::grid::leaf plvt_u]
    list [dict get $leaf pitch] [dict get $leaf w] [dict get $leaf l] [dict get $leaf kind]
} -result {{300 600} 2.000 0.500 pmos}

test grid-2.2 {a missing leaf fails with its own code} -body {
    catch {tiles::grid::leaf nokit_u} message options
    list $message [dict get $options -errorcode]
} -result {{no leaf leaf/nokit_u.mag} {TILES LEAF MISSING}}

test grid-2.3 {a leaf without a pitch property fails} -setup {
    set saved $tiles::grid::leafdir
    set tiles::grid::leafdir [file join $root tests cases leaf_garbled]
} -body {
    catch {tiles::grid::leaf nopitch_u} message options
    list $message [dict get $options -errorcode]
} -cleanup {
    set tiles::grid::leafdir $saved
} -result {{leaf/nopitch_u.mag has no property pitch} {TILES LEAF GARBLED}}

# NETLIST
test netlist-1.0 {ports: drains, gates, sources, then the ring's supply} -body {
    list [tiles::netlist::ports [cell ccp_n_abba]] [tiles::netlist::ports [cell ccp_p_abba]] \
        [tiles::netlist::ports [cell ring_box]]
} -result {{DA DB GA GB S VSS} {DA DB GA GB S VDD} VSS}

test netlist-1.1 {one instance a finger, two dummies a row} -body {
    set counts {}
    foreach name {ccp_n_abba ccp_n_abba2} {
        set devices [lsearch -all -inline [lines [cell $name]] X*]
        lappend counts [llength [lsearch -all $devices XA*]] [llength [lsearch -all $devices XB*]] \
            [llength [lsearch -all $devices XDUMMY*]]
    }
    set counts
} -result {2 2 2 4 4 4}

test netlist-1.2 {no instance carries m=} -body {
    set found {}
    foreach name {ccp_n_abba ccp_n_abba2 ccp_p_abba mir_n_14 mir_p_124 idac_n5} {
        foreach line [lines [cell $name]] {
            if {[regexp {\sm\s*=} $line]} {lappend found $line}
        }
    }
    set found
} -result {}

test netlist-1.3 {terminals in D G S B order, the unit size from the dict} -body {
    lrange [lines [cell ccp_p_abba]] 0 1
} -result {{.subckt ccp_p_abba DA DB GA GB S VDD} {XA0 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5}}

test netlist-1.4 {dummies sit on the rail} -body {
    lsearch -inline [lines [cell ccp_n_abba]] XDUMMY0*
} -result {XDUMMY0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5}

test netlist-1.6 {an empty site holds a dummy, like a row end} -body {
    set d [tiles::dict::validate [tiles::dict::load [file join $root tests cases dict ccp_n_gap.tcl]] \
        tiles::grid::unit ccp_n_gap]
    set devices [lsearch -all -inline [lines $d] X*]
    list [llength [lsearch -all $devices XA*]] [llength [lsearch -all $devices XB*]] \
        [llength [lsearch -all $devices XDUMMY*]]
} -result {2 2 3}

test netlist-2.0 {mirror and DAC ports in the order of their cells} -body {
    list [tiles::netlist::ports [cell mir_n_14]] [tiles::netlist::ports [cell mir_p_124]] \
        [tiles::netlist::ports [cell idac_n5]]
} -result {{G DB S VSS} {G DB DC S VDD} {G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 S VSS}}

test netlist-2.1 {a mirror has one instance a finger of each device and two dummies a row} -body {
    set devices [lsearch -all -inline [lines [cell mir_p_124]] X*]
    lmap prefix {XA XB XC XDUMMY} {llength [lsearch -all $devices $prefix*]}
} -result {2 4 8 4}

test netlist-2.2 {the reference is diode-connected and every output shares its gate and source} -body {
    lmap prefix {XA0 XB0 XC0} {lrange [lsearch -inline [lines [cell mir_p_124]] "$prefix *"] 1 4}
} -result {{G G S VDD} {DB G S VDD} {DC G S VDD}}

test netlist-2.3 {the DAC: a unit reference, binary cells, a switch pair a finger, dummies} -body {
    set devices [lsearch -all -inline [lines [cell idac_n5]] X*]
    set counts {}
    foreach prefix {XREF XCELL0_ XCELL1_ XCELL2_ XCELL3_ XCELL4_ XON0_ XOFF0_ XON4_ XOFF4_ XDUMMY} {
        lappend counts [llength [lsearch -all $devices $prefix*]]
    }
    set counts
} -result {2 2 4 8 16 32 2 2 16 16 20}

test netlist-2.4 {DAC cells and switches take their own leaves, and each bit its own nets} -body {
    set lines [lines [cell idac_n5]]
    lmap prefix {XREF0 XCELL3_0 XON3_0 XOFF3_0 XDUMMY0 XDUMMY19} {
        lrange [lsearch -inline $lines "$prefix *"] 1 end
    }
} -result {{G G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4} {C3 G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4} {OUT B3 C3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5} {OUTB BN3 C3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5} {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4} {VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5}}

# CHANNELS
test strap-1.0 {a channel of equal tracks is a set of lanes of the track width} -body {
    expr {[tiles::strap::channel 100 3 1 0] eq [tiles::strap::lanes 100 {60 60 60} 1 0]}
} -result 1

test strap-1.1 {a two-slot track keeps the gap to its neighbours} -body {
    tiles::strap::lanes 0 [list 60 [tiles::strap::width 2] 60] 0 0
} -result {{90 234 378} 468}

# RING HOLE
test ring-1.0 {a box of whole pieces keeps its place} -body {
    tiles::ring::hole ptap {0 0 4000 2400} 0
} -result {0 0 4000 2400}

test ring-1.1 {an odd box grows evenly about its centre, the odd step to the right and top} -body {
    tiles::ring::hole ptap {0 0 1427 674} 0
} -result {-86 -63 1514 737}

test ring-1.2 {the clearance is kept on every side and the content stays centred} -body {
    lassign [tiles::ring::hole ntap {100 40 900 500} 80] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {100 - $x0}] [expr {$x1 - 900}] \
        [expr {40 - $y0}] [expr {$y1 - 500}]
} -result {1000 800 100 100 170 170}

test netlist-1.5 {a bare ring has its supply as its only port and no device} -body {
    lines [cell ring_box]
} -result {{.subckt ring_box VSS} .ends}

cleanupTests
