# The centroid, dummy and ring checks on built cells and on copies of their GDS edited by the
# recipes in tests/cases/checks.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]
set cases [file join $root tests cases checks]
set scratch [file join $root build test checks]
cd $root

# HELPERS
# Runs the check with environment variables changed for the run; an empty value unsets one.
# Returns the exit status and the output.
proc check_with {changes args} {
    global root env
    set saved {}
    dict for {name value} $changes {
        if {[info exists env($name)]} {dict set saved $name $env($name)}
        if {$value eq ""} {unset -nocomplain env($name)} else {set env($name) $value}
    }
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $root checks invariant.tcl] {*}$args 2>@1
    } output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {set status $kind}
        regsub {\n?child process exited abnormally$} $output {} output
    }
    dict for {name value} $changes {
        unset -nocomplain env($name)
        if {[dict exists $saved $name]} {set env($name) [dict get $saved $name]}
    }
    return [list $status [string trim $output]]
}

proc python {} {
    expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}
}

# Writes the GDS of one recipe and checks CELL in it, in a work folder of its own.
proc edited {recipe cell} {
    global root cases scratch
    file mkdir $scratch
    set gds [file join $scratch $recipe.gds]
    exec [python] [file join $root tests gdsedit.py] $root [file join $cases $recipe.edit] $gds
    check_with {} $cell $gds -work [file join $scratch work $recipe]
}

# The lines of an output that name a rule, without the cell.
proc lines {output rule} {
    lmap line [split $output \n] {
        expr {[regexp "^check \\S+: $rule: (.*)$" $line -> rest] ? $rest : [continue]}
    }
}

proc verdict {output} {
    lindex [split $output \n] end
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CELLS OF cells/
foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $path]]
    test checks-cell-$cell "$cell as built passes every check" -body {
        lassign [check_with {} $cell build/gds/$cell.gds -work [file join $scratch work $cell]] \
            status output
        list $status [verdict $output]
    } -result [list 0 "check $cell: pass"]
}

# ccp_n_abba's ends are signal nets: its outer fingers have diffusions S and DA, and the dummies
# beside them share no diffusion with them.
test checks-dummies-signal-ends "a pair whose row ends are signal nets passes the dummy check" -body {
    lassign [check_with {} ccp_n_abba build/gds/ccp_n_abba.gds -work [file join $scratch work ends]] \
        status output
    lines $output dummies
} -result {{pass (1 row, a dummy at both ends of each)}}

# CENTROID
test checks-centroid-step "a B unit moved by one 5 nm step fails by half a step" -body {
    lassign [edited b_moved ccp_n_abba] status output
    list $status [lines $output centroid] [verdict $output]
} -result {1 {{the centroids of DA and DB lie 0.0025 um apart (DA at (4.5000, 3.2400) um, DB at (4.5025, 3.2400) um)}} {check ccp_n_abba: fail: 1 violation, the worst centroid offset 0.0025 um (DA and DB)}}

test checks-centroid-off-grid "a B unit moved by 1 nm is off the 5 nm grid" -body {
    lassign [edited b_off_grid ccp_n_abba] status output
    list $status [lindex [lines $output centroid] 0]
} -result {1 {the gate at (3.5010, 2.7400) um is off the 5 nm grid}}

test checks-centroid-worst-lower "two rows, the lower one worse: the lower is the worst" -body {
    lassign [edited two_rows_lower two_rows] status output
    list $status [llength [lines $output centroid]] [verdict $output]
} -result {1 2 {check two_rows: fail: 2 violations, the worst centroid offset 0.0050 um (ccp_n_abba_0.DA and ccp_n_abba_0.DB)}}

test checks-centroid-worst-upper "two rows, the upper one worse: the upper is the worst" -body {
    lassign [edited two_rows_upper two_rows] status output
    list $status [llength [lines $output centroid]] [verdict $output]
} -result {1 2 {check two_rows: fail: 2 violations, the worst centroid offset 0.0050 um (upper_0.DA2 and upper_0.DB2)}}

test checks-centroid-alone "a device with no matched group fails" -body {
    lassign [edited outside ccp_n_abba] status output
    list $status [lines $output centroid]
} -match glob -result {1 {{the 1 active nfet_01v8_lvt finger on gate * has no matched group to compare}}}

# DUMMIES
test checks-dummies-end "a row without its right end dummy fails" -body {
    lassign [edited end_dummy ccp_n_abba] status output
    list $status [lines $output dummies]
} -result {1 {{the row at y 3.2400 um ends with an active device, nfet_01v8_lvt at (6.7500, 3.2400) um (gate GA, diffusions S and DA)}}}

# RINGS
test checks-ring-gap "a ring with one piece missing fails" -body {
    lassign [edited ring_gap ccp_n_abba] status output
    set ring [lines $output ring]
    list $status [lindex $ring 0] [llength $ring]
} -result {1 {the p-tap region with its lower left corner at (-2.0100, -1.1700) um is not a closed ring (no hole)} 7}

test checks-ring-untied "a ring whose tie is cut fails" -body {
    lassign [edited ring_untied ccp_n_abba] status output
    list $status [lines $output ring]
} -result {1 {{the p-tap ring at (-2.0100, -1.1700) um reaches no labelled port}}}

test checks-ring-outside "a device outside every ring fails" -body {
    lassign [edited outside ccp_n_abba] status output
    list $status [lines $output ring]
} -result {1 {{nfet_01v8_lvt at (-7.2500, 2.5000) um lies inside no p-tap ring}}}

test checks-ring-wrong-type "a pfet inside a p-tap ring fails" -body {
    lassign [edited wrong_type ring_box] status output
    list $status [lines $output ring]
} -result {1 {{pfet_01v8_lvt at (9.7500, 6.0000) um lies inside no n-tap ring (it lies inside a p-tap ring)}}}

test checks-ring-nested "devices inside two p-tap rings fail" -body {
    lassign [edited nested nested] status output
    list $status [llength [lines $output ring]] [lindex [lines $output ring] 0]
} -result {1 6 {nfet_01v8_lvt at (12.2500, 5.2400) um lies inside 2 p-tap rings}}

test checks-ring-wrong-supply "a p-tap ring tied to VDD fails" -body {
    lassign [edited wrong_supply ccp_n_abba] status output
    list $status [lines $output ring]
} -result {1 {{the p-tap ring at (-2.0100, -1.1700) um is tied to VDD, not to a VSS port}}}

# CAP UNITS
# cap_b4's pattern is point-symmetric, so every bit's centroid lies on the centre unit, the single
# bit-0 unit.
test checks-cap-pass "cap_b4 is judged on its cap units, not passed for want of gates" -body {
    lassign [check_with {} cap_b4 build/gds/cap_b4.gds -work [file join $scratch work cap_b4]] \
        status output
    list $status [lines $output centroid] [lines $output dummies]
} -result {0 {{pass (6 matched pairs of active devices, centroids equal on the 5 nm grid)}} {{pass (5 rows and 7 columns of cap units, a dummy at both ends of each)}}}

test checks-cap-step "the bit-0 unit moved by one 5 nm step fails against every other bit" -body {
    lassign [edited cap_moved cap_b4] status output
    list $status [lines $output centroid] [verdict $output]
} -result {1 {{the centroids of B0 and B1 lie 0.0050 um apart (B0 at (42.1850, 34.9050) um, B1 at (42.1800, 34.9050) um)} {the centroids of B0 and B2 lie 0.0050 um apart (B0 at (42.1850, 34.9050) um, B2 at (42.1800, 34.9050) um)} {the centroids of B0 and B3 lie 0.0050 um apart (B0 at (42.1850, 34.9050) um, B3 at (42.1800, 34.9050) um)}} {check cap_b4: fail: 5 violations, the worst centroid offset 0.0050 um (B0 and B1)}}

# The moved unit also leaves its column, and so stands alone in a column of its own.
test checks-cap-step-column "the moved unit is an active unit at both ends of a column" -body {
    lassign [edited cap_moved cap_b4] status output
    lines $output dummies
} -result {{the column of cap units at x 42.1850 um begins with an active unit, cap_mim_m3_1 at (42.1850, 34.9050) um (plates T and B0)} {the column of cap units at x 42.1850 um ends with an active unit, cap_mim_m3_1 at (42.1850, 34.9050) um (plates T and B0)}}

test checks-cap-eighth "one of the eight bit-3 units moved by one step fails by an eighth of a step" -body {
    lassign [edited cap_moved_eighth cap_b4] status output
    list $status [llength [lines $output centroid]] [verdict $output]
} -result {1 3 {check cap_b4: fail: 5 violations, the worst centroid offset 0.0006 um (B0 and B3)}}

test checks-cap-edge-active "a row whose left dummy has its top plate cut from the supply fails" -body {
    lassign [edited cap_edge_active cap_b4] status output
    list $status [lines $output dummies] [lines $output centroid]
} -match glob -result {1 {{the row of cap units at y 34.9050 um begins with an active unit, cap_mim_m3_1 at (5.7400, 34.9050) um (plates *# and VSS)}} {{the 1 active cap_mim_m3_1 unit on top plate *# and bottom plate VSS has no matched group to compare}}}

test checks-cap-top-active "a column whose top dummy has its top plate cut from the supply fails" -body {
    lassign [edited cap_top_active cap_b4] status output
    list $status [lines $output dummies]
} -match glob -result {1 {{the column of cap units at x 42.1800 um ends with an active unit, cap_mim_m3_1 at (42.1800, 61.0050) um (plates *# and VSS)}}}

test checks-cap-outside "a cap unit outside the ring fails" -body {
    lassign [edited cap_outside cap_b4] status output
    list $status [lines $output ring]
} -result {1 {{cap_mim_m3_1 at (-15.0000, 35.0000) um lies inside no p-tap ring}}}

# INPUTS
test checks-input-no-gds "a missing GDS fails" -body {
    check_with {} ccp_n_abba build/gds/nokit.gds -work [file join $scratch work none]
} -result {1 {check ccp_n_abba: fail: no GDS at build/gds/nokit.gds}}

test checks-input-no-cell "a GDS without the cell fails" -body {
    check_with {} nokit build/gds/ccp_n_abba.gds -work [file join $scratch work nocell]
} -result [list 1 "check nokit: fail: shapes: [file join $root build gds ccp_n_abba.gds] holds no cell nokit"]

test checks-input-no-tap "a GDS without the tap layer fails" -body {
    lassign [edited no_tap ccp_n_abba] status output
    list $status [lindex [lines $output ring] 0]
} -result {1 {the GDS has no shape on the tap layer (65/44)}}

test checks-input-unlabelled "a supply without its label fails" -body {
    lassign [edited unlabelled ccp_n_abba] status output
    list $status [lines $output ring]
} -result {1 {{the p-tap ring at (-2.0100, -1.1700) um reaches no labelled port}}}

test checks-input-garbled-ext "a garbled device line of the extraction fails" -body {
    set work [file join $scratch work garbled]
    check_with {} ccp_n_abba build/gds/ccp_n_abba.gds -work $work
    set text [extfile::slurp [file join $work ccp_n_abba_flat.ext]]
    regsub {(?n)^(device msubckt \S+ 1300 .*) \S+$} $text {\1} text
    spill [file join $scratch garbled.ext] $text
    check_with {} ccp_n_abba build/gds/ccp_n_abba.gds -work [file join $scratch work garbled2] \
        -ext [file join $scratch garbled.ext] -scale 0.005
} -match glob -result {1 {check ccp_n_abba: fail: extraction: line * garbled device line: msubckt sky130_fd_pr__nfet_01v8_lvt with 9 fields after its parameters}}

test checks-input-ext-scale "-ext without -scale fails" -body {
    check_with {} ccp_n_abba build/gds/ccp_n_abba.gds -ext [file join $scratch garbled.ext]
} -result {1 {check ccp_n_abba: fail: -ext and -scale go together}}

test checks-input-no-kit "without PDK_ROOT the check fails" -body {
    check_with {PDK_ROOT {}} ccp_n_abba build/gds/ccp_n_abba.gds -work [file join $scratch work nokit]
} -result {1 {check ccp_n_abba: fail: PDK_ROOT is not set}}

test checks-input-no-python "without the Python that reads the GDS the check fails" -body {
    check_with {PYTHON_EXE nokit-python3} ccp_n_abba build/gds/ccp_n_abba.gds \
        -work [file join $scratch work nopython]
} -result {1 {check ccp_n_abba: fail: nokit-python3 is not on PATH}}

# echo prints its arguments, and true prints nothing, in place of the shape listing.
test checks-input-garbled-shapes "a shape listing with an unparsed line fails" -body {
    check_with {PYTHON_EXE echo} ccp_n_abba build/gds/ccp_n_abba.gds -work [file join $scratch work echo]
} -match glob -result {1 {check ccp_n_abba: fail: shapes: line 1 unparsed: */checks/shapes.py */build/gds/ccp_n_abba.gds ccp_n_abba}}

test checks-input-empty-shapes "an empty shape listing fails" -body {
    check_with {PYTHON_EXE true} ccp_n_abba build/gds/ccp_n_abba.gds -work [file join $scratch work true]
} -result {1 {check ccp_n_abba: fail: shapes: the output of checks/shapes.py stops before its end line}}

# HAND CALCULATION
# Builds one cell of cells/ in a copy of the library with a planted fault's patch applied, and
# returns the check's exit status and worst centroid offset in um.
proc faulted {fault cell} {
    global root scratch env
    set dir [file join $scratch $fault]
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach folder {tiles leaf} {
        file copy [file join $root $folder] [file join $dir $folder]
    }
    file copy [file join $root cells $cell.tcl] [file join $dir cells]
    exec patch -s -p1 -d $dir -i [file join $root tests faults $fault.patch]
    set env(CELL) $cell
    exec magic -dnull -noconsole \
        -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $dir tiles build.tcl] < /dev/null > [file join $dir build.out] 2>@1
    unset env(CELL)
    lassign [check_with {} $cell [file join $dir build gds $cell.gds] \
        -work [file join $scratch work $fault]] status output
    regexp {worst centroid offset (\S+) um} $output -> offset
    list $status $offset
}

# abba_to_aabb draws ABBA as AABB. On the 1.5 um site pitch of nlvt_u, A's fingers then sit on
# sites 1 and 2 and B's on sites 3 and 4, so the centroids lie 2 x 1.5 = 3.000 um apart in x.
test checks-hand-aabb "the offset of abba_to_aabb agrees with the hand figure of 3.000 um" -body {
    lassign [faulted abba_to_aabb ccp_n_abba] status offset
    list $status [expr {abs($offset - 2 * 1.5) <= 0.005}]
} -result {1 1}

# mirror_swap moves one of the two reference fingers of mir_n_14 one 1.5 um site to the left and
# one of the eight output fingers one site to the right, so the centroids part by 1.5/2 + 1.5/8
# = 0.9375 um in x.
test checks-hand-mirror-swap "the offset of mirror_swap agrees with the hand figure of 0.9375 um" -body {
    lassign [faulted mirror_swap mir_n_14] status offset
    list $status [expr {abs($offset - (1.5 / 2 + 1.5 / 8)) <= 0.005}]
} -result {1 1}

# cap_unit_step exchanges a bit-1 unit of cap_b4 with the bit-3 unit one 11.48 um site to its right.
# Bit 1 has two units and bit 3 eight, so their centroids part by 11.48/2 + 11.48/8 = 7.175 um in x.
test checks-hand-cap-step "the offset of cap_unit_step agrees with the hand figure of 7.175 um" -body {
    lassign [faulted cap_unit_step cap_b4] status offset
    list $status [expr {abs($offset - (11.48 / 2 + 11.48 / 8)) <= 0.005}]
} -result {1 1}

# The DAC's inner nets C0 to C4 carry plain labels, so that a centroid message names the bit. One
# of the two bit-0 fingers moved by 5 nm puts bit 0 half a step off every other cell group.
test checks-idac-named "a bit-0 cell finger of idac_n5 moved by one step is named by its net C0" -body {
    lassign [edited idac_c0_moved idac_n5] status output
    list $status [lines $output centroid] [verdict $output]
} -result {1 {{the centroids of C0 and C1 lie 0.0025 um apart (C0 at (25.5025, 35.7650) um, C1 at (25.5000, 35.7650) um)} {the centroids of C0 and C2 lie 0.0025 um apart (C0 at (25.5025, 35.7650) um, C2 at (25.5000, 35.7650) um)} {the centroids of C0 and C3 lie 0.0025 um apart (C0 at (25.5025, 35.7650) um, C3 at (25.5000, 35.7650) um)} {the centroids of C0 and C4 lie 0.0025 um apart (C0 at (25.5025, 35.7650) um, C4 at (25.5000, 35.7650) um)} {the centroids of C0 and gate G lie 0.0025 um apart (C0 at (25.5025, 35.7650) um, gate G at (25.5000, 35.7650) um)}} {check idac_n5: fail: 5 violations, the worst centroid offset 0.0025 um (C0 and C1)}}

cleanupTests
