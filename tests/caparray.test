# The MIM unit leaf, caparray layouts built from tests/cases/caparray, and cap_ratio against a hand
# calculation from the drawn area and the kit's model.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases caparray]
set scratch [file join $root build test caparray]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root checks extfile.tcl]
foreach file {dict pattern grid netlist} {
    source [file join $root tiles $file.tcl]
}
source [file join $root benches selftest common.tcl]
cd $root

# Instance lines of a netlist as {name first second model parameters}, continuation lines joined,
# with the pieces of a net that "rc" extraction makes (NET__...) taken back to NET.
proc instances {text prefix} {
    set found {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![string match -nocase $prefix* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nets [lmap node [lrange $words 1 2] {regsub {__.*$} $node {}}]
        lappend found [concat [lindex $words 0] $nets [list [lindex $words 3] [lrange $words 4 end]]]
    }
    return $found
}

# MIM_U
# Magic extracts the leaf alone, in a work folder, so that leaf/ stays as it is.
test caparray-leaf-extract "mim_u extracts as one cap_mim_m3_1 of W 10 and L 10 um, top plate first" -body {
    set work [file join $scratch leaf]
    file delete -force $work
    file mkdir $work
    extfile::magic $rcfile $work [format {
        addpath %s
        load mim_u -silent
        extract path .
        extract all
        ext2spice lvs
        ext2spice
    } [list [file join $root leaf]]] "leaf test: extracted"
    set found [instances [extfile::slurp [file join $work mim_u.spice]] X]
    lassign [lindex $found 0] name top bottom model parameters
    list [llength $found] $model [lsort $parameters] [string match c1_* $top] [string match m3_* $bottom]
} -result {1 sky130_fd_pr__cap_mim_m3_1 {l=10 w=10} 1 1}

test caparray-leaf-properties "mim_u: box, pitch and plate pins from its property lines" -body {
    set leaf [tiles::grid::leaf mim_u]
    list [dict get $leaf kind] [dict get $leaf pitch] [dict get $leaf box] [dict get $leaf pins]
} -result {cap {2296 2056} {-148 -28 2148 2028} {T {780 780 1220 1220} B {900 -28 1100 32}}}

test caparray-leaf-half-box "a fixed box that is no whole number of the file's unit fails" -setup {
    set saved $tiles::grid::leafdir
    set tiles::grid::leafdir [file join $root tests cases leaf_garbled]
} -body {
    catch {tiles::grid::leaf halfbox_u} message options
    list $message [dict get $options -errorcode]
} -cleanup {
    set tiles::grid::leafdir $saved
} -result {{leaf/halfbox_u.mag has a FIXED_BBOX off the internal grid} {TILES LEAF GARBLED}}

# INTENDED NETLIST
proc cell {name} {
    global root
    tiles::dict::validate [tiles::dict::load [file join $root cells $name.tcl]] tiles::grid::unit $name
}

test caparray-netlist-ports "cap_b4: the top plate, the bottom plates in bit order, then the supply" -body {
    lindex [tiles::netlist::caparray [cell cap_b4]] 0
} -result {.subckt cap_b4 T B0 B1 B2 B3 VSS}

test caparray-netlist-units "cap_b4: one cap a unit, top plate first, and one a dummy on VSS, no m=" -body {
    set lines [tiles::netlist::caparray [cell cap_b4]]
    set counts {}
    foreach instance [instances [join $lines \n] X] {
        lassign $instance name top bottom model parameters
        dict incr counts "$top $bottom $model $parameters"
    }
    list $counts [llength [lsearch -all -regexp $lines {\mm=}]]
} -result {{{T B0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10} 1 {T B1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10} 2 {T B2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10} 4 {T B3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10} 8 {VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10} 20} 0}

# LAYOUTS
# The cases are built by make in a copy of the library, and each is read back through the flat
# extraction that the layout check makes.
file delete -force $scratch/project
file mkdir [file join $scratch project cells]
foreach item {Makefile tiles leaf checks} {
    file copy [file join $root $item] [file join $scratch project $item]
}
foreach path [glob -directory $cases *.tcl] {
    file copy $path [file join $scratch project cells]
}
set make_status [catch {exec make -C [file join $scratch project] build 2>@1} make_output]

foreach path [lsort [glob -directory $cases *.tcl]] {
    set name [file rootname [file tail $path]]
    test caparray-layout-$name "$name builds, passes the layout check and agrees with its netlist" -body {
        if {$make_status} {
            error "make build failed: $make_output"
        }
        set project [file join $scratch project]
        set work [file join $scratch check $name]
        set status [catch {
            exec [info nameofexecutable] [file join $project checks invariant.tcl] $name \
                [file join $project build gds $name.gds] -work $work 2>@1
        } output]
        set devices [extfile::devices [extfile::parse [extfile::slurp [file join $work ${name}_flat.ext]]]]
        set units 0
        set dummies 0
        foreach device $devices {
            lassign [dict get $device terminals] top bottom
            incr units
            if {$top eq $bottom} {incr dummies}
        }
        set intended [instances [extfile::slurp [file join $project build spice $name.spice]] X]
        set d [tiles::dict::validate [tiles::dict::load $path] tiles::grid::unit $name]
        set rows [llength [dict get $d pattern]]
        set width [string length [lindex [dict get $d pattern] 0]]
        set ring [expr {2 * [dict get $d dummies]}]
        list $status [lindex [split [string trim $output] \n] end] \
            [expr {$units == ($rows + $ring) * ($width + $ring)}] \
            [expr {[llength $intended] == $units}] \
            [expr {[llength [lsearch -all -regexp $intended {^XDUMMY}]] == $dummies}]
    } -result [list 0 "check $name: pass" 1 1 1]
}

# HAND CALCULATION
# The kit's cap_mim_m3_1 (libs.tech/combined/continuous/models_capacitors.spice, the model that
# signoff simulates) is carea = sw_cap_mim_ca * wc * lc with wc = w + sw_cap_mim_dw and
# lc = l + sw_cap_mim_dw, so sw_cap_mim_dw is its edge term. The tt values are in
# parameters_cap_nom.spice. A bit's capacitance by hand is its unit count from the extraction
# times one drawn unit. cap_ratio reads that plus the wiring between T and the bit's bottom plate,
# which must agree with the sum of the extracted capacitors between those nets.
proc kit_parameter {text name} {
    if {![regexp -line "^\\.param $name = \\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" \
            $text -> value step]} {
        error "no .param $name in the kit's cap parameters"
    }
    return [expr {$value + $step}]
}

# The drawn capm of a leaf, W and L in um, from its mimcap and contact rectangles.
proc drawn {leaf} {
    set text [extfile::slurp [file join $::root leaf $leaf.mag]]
    set unit [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]
    set boxes {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {$section in {mimcap mimcapcontact} && [regexp {^rect (.*)$} $line -> box]} {
            lappend boxes {*}$box
        }
    }
    if {![llength $boxes]} {
        error "no capm in leaf/$leaf.mag"
    }
    set area 0
    foreach {x0 y0 x1 y1} $boxes {
        incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    set xs [lmap {x0 y0 x1 y1} $boxes {list $x0 $x1}]
    set ys [lmap {x0 y0 x1 y1} $boxes {list $y0 $y1}]
    set w [expr {[tcl::mathfunc::max {*}[concat {*}$xs]] - [tcl::mathfunc::min {*}[concat {*}$xs]]}]
    set l [expr {[tcl::mathfunc::max {*}[concat {*}$ys]] - [tcl::mathfunc::min {*}[concat {*}$ys]]}]
    if {$w * $l != $area} {
        error "the capm of leaf/$leaf.mag is no rectangle"
    }
    return [list [expr {$w * $unit}] [expr {$l * $unit}]]
}

test caparray-hand "cap_ratio at tt against the drawn unit, the kit's MIM model and the extracted wiring" -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set model [extfile::slurp [file join $kit models_capacitors.spice]]
    foreach piece [list "wc = \{w+sw_cap_mim_dw*1e6\}" "lc = \{l+sw_cap_mim_dw*1e6\}" \
            "carea = \{sw_cap_mim_ca*wc*lc"] {
        if {[string first $piece $model] < 0} {
            error "the kit's cap_mim_m3_1 has no '$piece'"
        }
    }
    set parameters [extfile::slurp [file join $kit parameters_cap_nom.spice]]
    set density [kit_parameter $parameters sw_cap_mim_ca]
    set edge [expr {[kit_parameter $parameters sw_cap_mim_dw] * 1e6}]
    lassign [drawn mim_u] w l
    set unit [expr {$density * ($w + $edge) * ($l + $edge) * 1e15}]

    exec signoff extract signoff/tiles.toml cap_b4 2>@1
    set text [extfile::slurp [file join build extracted cap_b4.spice]]
    set counts {B0 0 B1 0 B2 0 B3 0}
    set wiring {B0 0.0 B1 0.0 B2 0.0 B3 0.0}
    foreach instance [instances $text X] {
        lassign $instance name top bottom model size
        if {$top eq "T" && [dict exists $counts $bottom]
                && [lsort $size] eq [list l=[format %g $l] w=[format %g $w]]} {
            dict incr counts $bottom
        }
    }
    foreach instance [instances $text C] {
        lassign $instance name first second value
        foreach {a b} [list $first $second $second $first] {
            if {$a eq "T" && [dict exists $wiring $b]} {
                dict set wiring $b [expr {[dict get $wiring $b] + [lindex $value 0] * 1e15}]
            }
        }
    }

    exec signoff sim signoff/tiles.toml cap_ratio --corner tt 2>@1
    set logs [glob -nocomplain build/signoff/tiles.sim.cap_ratio/spec/cap_ratio/*/run.log]
    if {[llength $logs] != 1} {
        error "expected one run log of cap_ratio, found [llength $logs]"
    }
    lassign [figures cap_ratio [extfile::slurp [lindex $logs 0]]] order found
    set bench [dict get $found cap_b4]

    set results {}
    set worst 0.0
    for {set k 0} {$k < 4} {incr k} {
        set hand($k) [expr {[dict get $counts B$k] * $unit}]
        set read($k) [one $bench c${k}_ff cap_b4]
        set wire($k) [dict get $wiring B$k]
        set count [dict get $counts B$k]
        puts [format "cap_b4, tt: B%d reads %.3f fF in cap_ratio, %.3f fF by hand (%d %s of %.3f fF)\
            and %.3f fF of extracted wiring to T" $k $read($k) $hand($k) $count \
            [extfile::plural [lrepeat $count x] unit units] $unit $wire($k)]
        lappend results [expr {abs($read($k) / $hand($k) - 1) <= 0.03}] \
            [expr {abs($read($k) - $hand($k) - $wire($k)) <= 0.02 * $wire($k) + 0.005}]
        if {$k > 0} {
            set worst [expr {max($worst,
                abs(($hand($k) + $wire($k)) / ((1 << $k) * ($hand(0) + $wire(0))) - 1) * 100)}]
            if {$hand($k) != (1 << $k) * $hand(0)} {
                error "bit $k has $count units by the extraction"
            }
        }
    }
    set err [one $bench err_pct cap_b4]
    puts [format "cap_b4, tt: err_pct %.4f %% in cap_ratio, 0 by hand from the areas alone and %.4f %%\
        with the extracted wiring" $err $worst]
    lappend results [expr {abs($err - $worst) <= 0.005}]
} -result {1 1 1 1 1 1 1 1 1}

cleanupTests
