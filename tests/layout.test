# Built layouts of the dicts in tests/cases/layout, read back through Magic's flat extraction.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set scratch [file join $root build test layout]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root checks extfile.tcl]
source [file join $root tiles dict.tcl]
source [file join $root tiles grid.tcl]

# SCRATCH PROJECT
# One copy of the library and leaves, with every case as a cell of its own.
file delete -force $scratch
file mkdir [file join $scratch cells]
foreach folder {tiles leaf} {
    file copy [file join $root $folder] [file join $scratch $folder]
}
foreach path [glob -directory $cases *.tcl] {
    file copy $path [file join $scratch cells]
}

proc magic {work script} {
    global rcfile
    set path [file join $work run.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $path < /dev/null 2>@1} output]
    return [list $status $output]
}

# Builds one case and returns the build's output; the views land in build/ of the scratch copy.
proc build {cell} {
    global scratch
    set ::env(CELL) $cell
    set status [catch {
        exec magic -dnull -noconsole -rcfile $::rcfile [file join $scratch tiles build.tcl] < /dev/null 2>@1
    } output]
    unset ::env(CELL)
    if {![file exists [file join $scratch build mag $cell.mag]]} {
        error "$cell was not built: $output"
    }
    return $output
}

# The records of the flat extraction of a built case.
proc extract {cell} {
    global scratch
    set work [file join $scratch extract $cell]
    file delete -force $work
    file mkdir $work
    lassign [magic $work [format {
        cd %s
        addpath %s
        load %s -silent
        flatten %s_flat
        load %s_flat
        extract path .
        extract all
        puts "layout test: extracted"
        quit -noprompt
    } [list $work] [list [file join $scratch leaf]] [list [file join $scratch build mag $cell.mag]] \
        $cell $cell]] status output
    if {[string first "layout test: extracted" $output] < 0} {
        error "extraction of $cell did not end: $output"
    }
    return [extfile::parse [extfile::slurp [file join $work ${cell}_flat.ext]]]
}

# Node lines by net name, without the position and first layer.
proc nodes {records} {
    set found {}
    foreach record $records {
        lassign $record line kind fields
        if {$kind in {node substrate}} {
            dict set found [lindex $fields 0] [concat [lindex $fields 1] [lrange $fields 5 end]]
        }
    }
    return $found
}

# Each extracted device as the list of its gate, source and drain nets, sorted.
proc devices {records} {
    set found {}
    foreach record $records {
        lassign $record line kind fields
        if {$kind eq "device"} {
            # type, model, box, parameters, substrate, then a name, length and attributes a terminal
            set rest [lrange $fields 6 end]
            while {[regexp {^\w+=} [lindex $rest 0]]} {set rest [lrange $rest 1 end]}
            set nets {}
            foreach {net length attributes} [lrange $rest 1 end] {lappend nets $net}
            lappend found [lsort $nets]
        }
    }
    return $found
}

# Sites of the patterns of the complete dict, the generated ones included, with the row ends.
proc sites {cell} {
    set raw [tiles::dict::load [file join $::cases $cell.tcl]]
    set d [tiles::dict::validate $raw tiles::grid::unit $cell]
    set count 0
    foreach key {pattern switch_pattern} {
        if {![dict exists $d $key]} continue
        foreach row [dict get $d $key] {
            incr count [expr {[string length $row] + 2 * [dict get $d dummies]}]
        }
    }
    return $count
}

proc intended {cell pattern} {
    set text [extfile::slurp [file join $::scratch build spice $cell.spice]]
    return [regexp -all -line "^$pattern" $text]
}

# BUILDS
set built {}
foreach path [lsort [glob -directory $cases *.tcl]] {
    set cell [file rootname [file tail $path]]
    if {[catch {build $cell} output]} {
        dict set built $cell [list error $output]
    } else {
        dict set built $cell [list ok $output]
    }
}

# The generator finds no pattern for ratio 1:3 of one finger, nor for a DAC whose unit is one
# finger, where the counts 1, 1 and 2 hold two odd ones.
set refused {
    mir_refused_n  {key rows, value 1: no centroid-true pattern for counts {1 3} in 1 rows, so pattern must be given}
    idac_refused_n {key rows, value 1: no centroid-true pattern for counts {1 1 2} in 1 rows, so pattern must be given}
}

foreach cell [lsort [dict keys $built]] {
    if {[dict exists $refused $cell]} continue
    test layout-build-$cell "$cell builds" -body {
        lindex [dict get $built $cell] 0
    } -result ok
}

dict for {cell line} $refused {
    test layout-build-$cell "$cell without a pattern for its rows is refused in one line" -body {
        lassign [dict get $built $cell] status output
        list $status [regexp -all -inline -line {tiles: .*$} $output] \
            [file exists [file join $scratch build mag $cell.mag]]
    } -result [list error [list "tiles: cells/$cell.tcl: $line"] 0]
}

# SITES AND DUMMIES
# Every site holds a device, empty sites and row ends included, and the intended netlist has
# as many instances and as many dummies as the layout.
foreach cell {abba_n abba_baab_n ab_ba_n gap_abb_aab_n gap_ab_ba_n three_rows_n rows_aa_bb_n
        inside_aabb_n baab_p mirror_nets_p abba_l4_n abba_w4_n abba_w4_p abba_nvt_n mir_rows3_n
        mir_gap_p mir_inside_n idac_n3_rows idac_n2_given} {
    test layout-sites-$cell "$cell: a device on every site, and the intended netlist agrees" -body {
        set records [extract $cell]
        set rail [expr {[string match *_p $cell] ? "VDD" : "VSS"}]
        set all [devices $records]
        set dummies [llength [lsearch -all -exact $all [list $rail $rail $rail]]]
        list [expr {[llength $all] == [sites $cell]}] \
            [expr {[intended $cell X] == [llength $all]}] \
            [expr {[intended $cell XDUMMY] == $dummies}]
    } -result {1 1 1}
}

test layout-gap-dummies "the two empty sites of {AB.BA} with two end dummies hold dummies" -body {
    set all [devices [extract gap_ab_ba_n]]
    list [llength $all] [llength [lsearch -all -exact $all {VSS VSS VSS}]] [intended gap_ab_ba_n XDUMMY]
} -result {9 5 5}

# MIRROR-IMAGE WIRING
# A and B nets carry the same resistance and the same area and perimeter on every layer.
foreach cell {abba_n abba_baab_n ab_ba_n gap_abb_aab_n gap_ab_ba_n three_rows_n rows_aa_bb_n
        inside_aabb_n baab_p abba_l4_n abba_w4_n abba_w4_p abba_nvt_n} {
    test layout-mirror-$cell "$cell: DA and DB, GA and GB have equal lengths on every layer" -body {
        set found [nodes [extract $cell]]
        foreach net {DA DB GA GB} {
            if {![dict exists $found $net]} {error "no node $net"}
        }
        list [expr {[lreplace [dict get $found DA] 1 1] eq [lreplace [dict get $found DB] 1 1]}] \
            [expr {[lreplace [dict get $found GA] 1 1] eq [lreplace [dict get $found GB] 1 1]}]
    } -result {1 1}
}

# RING HOLE
test layout-ring-note "an odd box gives one note line with the size drawn" -body {
    lsearch -all -inline [split [lindex [dict get $built ring_odd] 1] \n] "tiles: note:*"
} -result {{tiles: note: ring_odd: ring hole drawn 8.000 x 4.000 um about the centre of the box of 7.135 x 3.37 um}}

# SOURCE ON THE MIDDLE LINE
# The source pin of a mirror or DAC lies on the middle line of the cell, as the LEF gives it, in
# 0.005 um units. A .mag without a magscale line counts in 0.01 um.
proc middle {cell} {
    set lef [extfile::slurp [file join $::scratch build lef $cell.lef]]
    regexp {ORIGIN (\S+) (\S+) ;} $lef -> - origin
    regexp {SIZE \S+ BY (\S+) ;} $lef -> height
    expr {round((-$origin + $height / 2.0) * 200)}
}

foreach cell {mir_rows3_n mir_gap_p mir_inside_n idac_n3_rows idac_n2_given} {
    test layout-source-$cell "$cell: the source pin lies on the middle line" -body {
        set mag [extfile::slurp [file join $scratch build mag $cell.mag]]
        set pin [expr {[string match *_p $cell] ? "SP" : "S"}]
        set scale 2
        if {[regexp -line {^magscale (\d+) (\d+)$} $mag -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        }
        regexp -line "^rlabel metal2 \\S+ (\\S+) \\S+ (\\S+) 0 $pin\$" $mag -> low high
        expr {($low + $high) * $scale / 2 - [middle $cell]}
    } -result 0
}

# INVARIANT CHECKS
# Every pattern passes the centroid, dummy and ring checks but inside_aabb_n, which has no ring of
# its own and is drawn AABB with centroid no. mirror_nets_p has its sources on the rail VDD. The
# abba_l4_n, abba_w4_n, abba_w4_p and abba_nvt_n cases tile the leaves nlvt_l4, nlvt_w4, plvt_w4
# and nnvt_u. The mirror and DAC cases draw odd and even row counts, empty sites, switch rows of
# two a side and the long cell leaf nlvt_l4; mir_inside_n has no ring of its own.
proc invariant {cell} {
    global root scratch
    set status [catch {
        exec [info nameofexecutable] [file join $root checks invariant.tcl] $cell \
            [file join $scratch build gds $cell.gds] -work [file join $scratch check $cell] 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

foreach cell {abba_n abba_baab_n ab_ba_n gap_abb_aab_n gap_ab_ba_n three_rows_n rows_aa_bb_n
        baab_p mirror_nets_p ring_odd abba_l4_n abba_w4_n abba_w4_p abba_nvt_n mir_rows3_n mir_gap_p
        idac_n3_rows idac_n2_given} {
    test layout-check-$cell "$cell passes the invariant checks" -body {
        invariant $cell
    } -result [list 0 "check $cell: pass"]
}

test layout-check-inside_aabb_n "inside_aabb_n fails the ring and centroid checks" -body {
    invariant inside_aabb_n
} -result {1 {check inside_aabb_n: fail: 8 violations, the worst centroid offset 3.0000 um (DA and DB)}}

# Without a ring there is no tap, and no device lies inside a ring.
test layout-check-mir_inside_n "mir_inside_n fails on the ring rule alone" -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root checks invariant.tcl] mir_inside_n \
            [file join $scratch build gds mir_inside_n.gds] -work [file join $scratch check mir_inside_n] 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    set rules [lmap line [split $output \n] {
        expr {[regexp {^check mir_inside_n: (centroid|dummies|ring): } $line -> rule] ? $rule : [continue]}
    }]
    list $status [lsort -unique $rules] [lindex [split [string trim $output] \n] end]
} -result {1 ring {check mir_inside_n: fail: 13 violations}}

cleanupTests
