# The centroid, dummy and ring checks on built cells, on copies of their GDS edited by the recipes
# in tests/cases/checks, and on cells composed from the dicts and recipes in tests/cases/scope.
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

# Writes the GDS of one recipe and checks CELL in it, in a work folder of its own. Further
# arguments go to the check.
proc edited {recipe cell args} {
    global root cases scratch
    file mkdir $scratch
    set gds [file join $scratch $recipe.gds]
    exec [python] [file join $root tests gdsedit.py] $root [file join $cases $recipe.edit] $gds
    check_with {} $cell $gds -work [file join $scratch work $recipe] {*}$args
}

# The dicts of tests/cases/scope are built once, on first use, in a scratch copy of the library,
# and the recipes there compose their GDS.
set scope_project [file join $scratch scope]
set scope_built 0

proc scope_cells {} {
    global root scope_project scope_built env
    if {$scope_built} return
    file delete -force $scope_project
    file mkdir [file join $scope_project cells]
    foreach folder {tiles leaf} {
        file copy [file join $root $folder] [file join $scope_project $folder]
    }
    foreach path [lsort [glob -directory [file join $root tests cases scope] *.tcl]] {
        set cell [file rootname [file tail $path]]
        file copy $path [file join $scope_project cells]
        set env(CELL) $cell
        catch {
            exec magic -dnull -noconsole \
                -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
                [file join $scope_project tiles build.tcl] < /dev/null \
                > [file join $scope_project $cell.out] 2>@1
        }
        unset env(CELL)
        if {![file exists [file join $scope_project build gds $cell.gds]]} {
            error "tests/cases/scope/$cell.tcl was not built, see [file join $scope_project $cell.out]"
        }
    }
    set scope_built 1
}

proc composed {recipe cell args} {
    global root scratch scope_project
    scope_cells
    set gds [file join $scratch $recipe.gds]
    exec [python] [file join $root tests gdsedit.py] $scope_project \
        [file join $root tests cases scope $recipe.edit] $gds
    check_with {} $cell $gds -work [file join $scratch work $recipe] {*}$args
}

# The listing of checks/shapes.py from an earlier run, with each line passed through a command.
proc relisted {work path command} {
    set lines [split [string trimright [extfile::slurp [file join $work shapes.txt]] \n] \n]
    spill $path "[join [{*}$command $lines] \n]\n"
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

# SCOPES
# Two inside pairs, 2 um apart at one height in one ring, are two primitive instances, so each
# pair's row is judged on its own.
test checks-scope-two-pairs "two inside pairs side by side in one ring pass as two rows" -body {
    lassign [composed two_pairs two_pairs] status output
    list $status [lines $output dummies] [verdict $output]
} -result {0 {{pass (2 rows, a dummy at both ends of each)}} {check two_pairs: pass}}

test checks-scope-two-pairs-end "the left pair without its right dummy fails on that row end" -body {
    lassign [composed two_pairs_end two_pairs] status output
    list $status [lines $output dummies] [verdict $output]
} -result {1 {{the row at y 4.0400 um ends with an active device, nfet_01v8_lvt at (7.7500, 4.0400) um (gate left_0.GA, diffusions left_0.T and left_0.DA)}} {check two_pairs: fail: 1 violation}}

# The pair's source T is the mirror's output drain, and both are nlvt_u of one size. Taken as one
# scope, the check failed here on "the centroids of inside_pair_0.DA and inside_tail_0.S lie
# 6.8659 um apart".
test checks-scope-pair-tail "a pair on the output of its tail mirror in one ring passes" -body {
    lassign [composed pair_tail pair_tail] status output
    list $status [lines $output scope] [lines $output centroid] [verdict $output]
} -result {0 {{pass (14 devices in 2 primitive instances, each in one site box)}} {{pass (2 matched pairs of active devices, centroids equal on the 5 nm grid)}} {check pair_tail: pass}}

test checks-scope-nested "a box around the pair and the mirror leaves each gate in its own instance" -body {
    lassign [composed pair_tail_boxed pair_tail] status output
    list $status [lines $output scope] [verdict $output]
} -result {0 {{pass (14 devices in 2 primitive instances, each in one site box)}} {check pair_tail: pass}}

# The innermost box is picked by its area, so the order of the listing must not matter.
proc scopes_reversed {lines} {
    set scopes [lsearch -all -inline $lines {scope *}]
    set others [lsearch -all -inline -not $lines {scope *}]
    concat [lrange $others 0 end-1] [lreverse $scopes] [list [lindex $others end]]
}

test checks-scope-nested-order "the nested boxes listed in the opposite order give the same result" -body {
    composed pair_tail_boxed pair_tail
    set work [file join $scratch work pair_tail_boxed]
    set listing [file join $scratch reversed.txt]
    relisted $work $listing scopes_reversed
    set before [lsearch -all -inline [split [extfile::slurp [file join $work shapes.txt]] \n] {scope *}]
    set after [lsearch -all -inline [split [extfile::slurp $listing] \n] {scope *}]
    lassign [check_with {} pair_tail [file join $scratch pair_tail_boxed.gds] \
        -work [file join $scratch work reversed] -shapes $listing] status output
    list [llength $before] [expr {$after eq [lreverse $before]}] $status [lines $output scope]
} -result {3 1 0 {{pass (14 devices in 2 primitive instances, each in one site box)}}}

test checks-scope-twice "the pair and mirror cell placed twice passes, two levels deep" -body {
    lassign [composed pair_tail_twice pair_tail_twice] status output
    list $status [lines $output scope] [lines $output centroid] [verdict $output]
} -result {0 {{pass (28 devices in 4 primitive instances, each in one site box)}} {{pass (4 matched pairs of active devices, centroids equal on the 5 nm grid)}} {check pair_tail_twice: pass}}

# One of the two B fingers moved by one 5 nm step moves B's centroid by half a step, 0.0025 um,
# in both placements of the shared cell.
test checks-scope-twice-moved "a pair unit moved by one step two levels deep fails by half a step" -body {
    lassign [composed pair_tail_twice_moved pair_tail_twice] status output
    set offsets [lmap line [lines $output centroid] {
        expr {[regexp {^the centroids of (\S+) and (\S+) lie (\S+) um apart} $line -> a b offset]
            ? [list [regsub {.*\.} $a {}] [regsub {.*\.} $b {}] [expr {abs($offset - 0.005 / 2) < 1e-9}]]
            : [continue]}
    }]
    list $status $offsets [regexp {worst centroid offset 0.0025 um} [verdict $output]]
} -result {1 {{DA DB 1} {DA DB 1}} 1}

test checks-scope-overlap "a gate in two scope boxes that do not nest fails" -body {
    lassign [edited scope_overlap overlapping] status output
    list $status [lsort [lines $output scope]]
} -result {1 {{nfet_01v8_lvt at (0.7500, 3.2400) um lies in two scope boxes that do not nest, with their lower left corners at (-4.5000, 2.0000) um and (-2.0100, -1.1700) um} {nfet_01v8_lvt at (2.2500, 3.2400) um lies in two scope boxes that do not nest, with their lower left corners at (-4.5000, 2.0000) um and (-2.0100, -1.1700) um}}}

test checks-scope-no-site "a gate with no site box fails" -body {
    edited no_site ccp_n_abba
} -result {1 {check ccp_n_abba: dummies: nfet_01v8_lvt at (8.2500, 3.2400) um lies in no site box, so its row cannot be judged
check ccp_n_abba: fail: 1 violation}}

test checks-scope-no-boundary "a GDS without the boundary layer fails" -body {
    lassign [edited no_boundary ccp_n_abba] status output
    list $status [lines $output dummies]
} -result {1 {{the GDS has no shape on the boundary layer (235/4), so no row can be judged}}}

# gdsedit's rect step draws a second box around ccp_n_abba.
test checks-scope-rect "a box drawn by gdsedit around a primitive is a scope box that nests" -body {
    lassign [edited scope_box ccp_n_abba] status output
    set listing [extfile::slurp [file join $scratch work scope_box shapes.txt]]
    list $status [lsort [lsearch -all -inline [split $listing \n] {scope *}]] [verdict $output]
} -result {0 {{scope -2010 -1170 10810 7650} {scope -3000 -2000 12000 9000}} {check ccp_n_abba: pass}}

test checks-gdsedit-rect-no-cell "gdsedit's rect step in a cell that is not there fails" -body {
    set status [catch {
        exec [python] [file join $root tests gdsedit.py] $root [file join $cases rect_no_cell.edit] \
            [file join $scratch rect_no_cell.gds]
    } output]
    list $status [lindex [split $output \n] 0]
} -result {1 {gdsedit: no cell nokit}}

# Both GDS files that pair_tail reads hold the leaf nlvt_u, which must keep one set of shapes.
test checks-gdsedit-read-shared "a leaf that two read GDS files share keeps one fixed box" -body {
    composed pair_tail pair_tail
    exec [python] -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(layout.cell("nlvt_u").shapes(layout.find_layer(235, 4)).size())
} [file join $scratch pair_tail.gds]
} -result 1

# GAPS
# Bare leaves in a box of their own: each is active, so every end of a row is a violation, and
# the count of ends tells where the row was split.
test checks-gap-one-site "an empty site keeps the row whole" -body {
    lassign [edited gap_one_site gaps] status output
    list $status [lines $output dummies]
} -result {1 {{the row at y 0.5000 um begins with an active device, nfet_01v8_lvt at (0.7500, 0.5000) um (gate a_100_n26#, diffusions a_31_0# and a_200_0#)} {the row at y 0.5000 um ends with an active device, nfet_01v8_lvt at (5.2500, 0.5000) um (gate a_1000_n26#, diffusions a_931_0# and a_1100_0#)}}}

test checks-gap-past-site "a gap one 5 nm step wider than a site splits the row" -body {
    lassign [edited gap_past_site gaps] status output
    list $status [lines $output dummies]
} -result {1 {{the row at y 0.5000 um begins with an active device, nfet_01v8_lvt at (0.7500, 0.5000) um (gate a_100_n26#, diffusions a_31_0# and a_200_0#)} {the row at y 0.5000 um ends with an active device, nfet_01v8_lvt at (2.2500, 0.5000) um (gate a_400_n26#, diffusions a_331_0# and a_500_0#)} {the row at y 0.5000 um begins with an active device, nfet_01v8_lvt at (5.2550, 0.5000) um (gate a_1001_n26#, diffusions a_932_0# and a_1101_0#)} {the row at y 0.5000 um ends with an active device, nfet_01v8_lvt at (5.2550, 0.5000) um (gate a_1001_n26#, diffusions a_932_0# and a_1101_0#)}}}

# The ends of the row of bare leaves at y 0.5 um, each as the end and the device's x in um.
proc row_ends {output} {
    lmap line [lines $output dummies] {
        expr {[regexp {^the row at y 0.5000 um (begins|ends) with an active device, nfet_01v8_lvt at \((\S+),} \
            $line -> end x] ? "$end $x" : [continue]}
    }
}

# A 1.505 um gap between a 1.5 um and a 5.0 um site is judged against the narrower site in
# either order.
foreach {recipe first second} {gap_narrow_wide 0.7500 5.5050 gap_wide_narrow 2.5000 7.2550} {
    test checks-$recipe "a gap just past the narrower of two sites splits the row ($recipe)" -body {
        lassign [edited $recipe gaps] status output
        list $status [row_ends $output]
    } -result [list 1 [list "begins $first" "ends $first" "begins $second" "ends $second"]]
}

# A gap wider than one site with room for only one is an empty site when a leaf of another row
# of the same instance has its site there, as at the strap channels and the dummy ring of a cap
# array. The other row's leaf at y 5.5 um makes rows of its own.
foreach {recipe ends} {
    grid_fill     {{begins 0.7500} {ends 4.2500}}
    grid_off      {{begins 0.7500} {ends 0.7500} {begins 4.2500} {ends 4.2500}}
    grid_room_one {{begins 0.7500} {ends 5.2450}}
    grid_room_two {{begins 0.7500} {ends 0.7500} {begins 5.2500} {ends 5.2500}}
} {
    test checks-$recipe "a gap that another row's site fills is judged as an empty site ($recipe)" -body {
        lassign [edited $recipe gaps] status output
        list $status [row_ends $output]
    } -result [list 1 $ends]
}

# The units on the lowest row and the leftmost column, from the lower left unit.
proc cap_line_ends {output} {
    lmap line [lines $output dummies] {
        expr {[regexp {^the (row of cap units at y 5.0000|column of cap units at x 5.0000) um (begins|ends) with an active unit, cap_mim_m3_1 at \((\S+), (\S+)\)} \
            $line -> which end x y] ? "[lindex $which 0] $end $x $y" : [continue]}
    }
}

test checks-cap-gap-one-site "an empty site keeps a row and a column of cap units whole" -body {
    lassign [edited cap_gap_one_site gaps] status output
    list $status [cap_line_ends $output]
} -result {1 {{row begins 5.0000 5.0000} {row ends 39.4400 5.0000} {column begins 5.0000 5.0000} {column ends 5.0000 35.8400}}}

test checks-cap-gap-past-site "a gap one step wider than a site splits a row and a column of cap units" -body {
    lassign [edited cap_gap_past_site gaps] status output
    list $status [cap_line_ends $output]
} -result {1 {{row begins 5.0000 5.0000} {row ends 16.4800 5.0000} {row begins 39.4450 5.0000} {row ends 39.4450 5.0000} {column begins 5.0000 5.0000} {column ends 5.0000 15.2800} {column begins 5.0000 35.8450} {column ends 5.0000 35.8450}}}

# SITE AND SCOPE LINES
# The listing of ccp_n_abba as checks/shapes.py wrote it, with one line changed, given with -shapes.
proc listing_check {name command} {
    global scratch
    set work [file join $scratch work ccp_n_abba]
    check_with {} ccp_n_abba build/gds/ccp_n_abba.gds -work $work
    set listing [file join $scratch $name.txt]
    relisted $work $listing $command
    check_with {} ccp_n_abba build/gds/ccp_n_abba.gds -work [file join $scratch work $name] -shapes $listing
}

proc first_replaced {pattern replacement lines} {
    set index [lsearch -regexp $lines $pattern]
    lreplace $lines $index $index [regsub $pattern [lindex $lines $index] $replacement]
}

proc unchanged {lines} {
    return $lines
}

proc without_boundary {lines} {
    lsearch -all -inline -not -regexp $lines {^layer boundary }
}

test checks-input-shapes-file "the listing given with -shapes is judged as the check's own" -body {
    lindex [listing_check unchanged unchanged] 0
} -result 0

test checks-input-truncated-site "a site line cut short fails" -body {
    listing_check truncated {first_replaced {^(site \S+ \S+ \S+) \S+$} {\1}}
} -match glob -result {1 {check ccp_n_abba: fail: shapes: line * unparsed: site 0 2240 1500}}

test checks-input-garbled-scope "a scope line with a word for a number fails" -body {
    listing_check garbled_scope {first_replaced {^scope (\S+) } {scope nokit }}
} -match glob -result {1 {check ccp_n_abba: fail: shapes: line * unparsed: scope nokit -1170 10810 7650}}

test checks-input-empty-site "a site box of no width fails" -body {
    listing_check empty_site {first_replaced {^site (\S+) (\S+) \S+ } {site \1 \2 \1 }}
} -match glob -result {1 {check ccp_n_abba: fail: shapes: line * unparsed: site 0 2240 0 4240}}

test checks-input-no-boundary-line "a listing without the boundary layer's line fails" -body {
    listing_check no_boundary_line without_boundary
} -result {1 {check ccp_n_abba: fail: shapes: no layer line for boundary}}

test checks-input-no-listing "a missing listing fails" -body {
    check_with {} ccp_n_abba build/gds/ccp_n_abba.gds -work [file join $scratch work nolisting] \
        -shapes [file join $scratch nokit.txt]
} -match glob -result {1 {check ccp_n_abba: fail: cannot read the shape listing */nokit.txt: *}}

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
