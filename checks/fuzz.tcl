#!/usr/bin/env tclsh
# The count of survivors is a score for reviews and never gates CI, so the exit status is 1 only
# when a step could not run.
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root checks extfile.tcl]

proc stop {message} {
    puts "fuzz: fail: $message"
    exit 1
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plural {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

# ARGUMENTS
if {[llength $argv] != 2} {
    stop "usage: tclsh checks/fuzz.tcl SEED COUNT"
}
lassign $argv seed count
foreach {name value} [list SEED $seed COUNT $count] {
    if {![string is integer -strict $value] || $value < 1} {
        stop "$name=$value must be a whole number of at least 1"
    }
}

# TOOLS
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    stop "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $rcfile]} {
    stop "no $rcfile"
}
foreach tool {magic signoff} {
    if {[auto_execok $tool] eq ""} {stop "$tool is not on PATH"}
}

# SCRATCH LIBRARY
set work [file join $root build fuzz]
file delete -force $work
file mkdir [file join $work cells]
foreach folder {tiles leaf} {
    file copy [file join $root $folder] [file join $work $folder]
}
source [file join $root tiles pattern.tcl]
source [file join $root tiles grid.tcl]

# RANDOM DRAWS
# Every draw comes from Tcl's rand after srand(SEED), in a fixed order, so a seed gives the same
# dicts on every run.
proc pick {list} {
    lindex $list [expr {int(rand() * [llength $list])}]
}

proc between {low high} {
    expr {$low + int(rand() * ($high - $low + 1))}
}

proc chance {share} {
    expr {rand() < $share}
}

# A net name not used before in the dict.
proc fresh {} {
    global serial
    incr serial
    return "[pick {N X OUT IN BIAS TAIL}]$serial"
}

# The supply key of a dict, or nothing for the ring's own name.
proc renamed {rail} {
    expr {[chance 0.25] ? "${rail}_[pick {A PAIR LOC 1}]" : ""}
}

proc other {rail} {
    expr {$rail eq "VSS" ? "VDD" : "VSS"}
}

# The first pattern that the generator finds for the site counts in one of the row counts.
proc arrange {counts tries} {
    foreach rows $tries {
        if {![catch {tiles::pattern::generate $counts $rows} pattern]} {
            return [list $rows $pattern]
        }
    }
    return {}
}

proc size {dev {prefix ""}} {
    set unit [tiles::grid::unit $dev]
    set words {}
    foreach key {w l} {
        lappend words "$prefix$key [string trimright [string trimright [dict get $unit $key] 0] .]"
    }
    return [join $words "  "]
}

# The optional keys: supply, inside where it is needed, and now and then inside or centroid at
# their accepted values where the primitive takes them.
proc options {supply inside takes} {
    set text ""
    if {$supply ne ""} {append text "  supply $supply"}
    if {$inside || ("inside" in $takes && [chance 0.1])} {append text "  inside yes"}
    if {"centroid" in $takes && [chance 0.1]} {append text "  centroid yes"}
    return $text
}

set leaves {nmos {nlvt_u nlvt_l4 nlvt_w4 nnvt_u} pmos {plvt_u plvt_w4}}
set taps {nmos ptap pmos ntap}
set rails {nmos VSS pmos VDD}

# A MOS leaf of either polarity with its ring, its rail, the supply that the dict may rename it to
# ("" where it keeps the rail) and the supply net that results.
proc device {} {
    global leaves taps rails
    set polarity [pick {nmos pmos}]
    set dev [pick [dict get $leaves $polarity]]
    set rail [dict get $rails $polarity]
    set supply [renamed $rail]
    list $dev $rail [dict get $taps $polarity] $supply [expr {$supply eq "" ? $rail : $supply}]
}

# A pair that the layout checks could not compare, a device gated on the supply or with its drain
# on its source, and sources apart over more than one row are drawn to be refused. Without a ring
# of its own a cell fails the ring check, so ring none is drawn only with a gate on the supply.
proc draw_ccpair {name} {
    lassign [device] dev rail ring supply power

    # pattern
    set fingers [between 1 6]
    set ratio [pick {{1 1} {1 1} {2 2} {1 2} {2 1} {1 3} {3 3} {1 4} {4 4}}]
    while {$fingers > 1 && $fingers * [tcl::mathop::+ {*}$ratio] > 48} {
        incr fingers -1
    }
    set rows [between 1 4]
    if {$fingers == 1 && $ratio eq {1 1}} {
        set fingers 2
        set pattern {AB BA}
    } else {
        set found {}
        while {![llength $found]} {
            set found [arrange [lmap share $ratio {expr {$share * $fingers}}] [list $rows 1 2 3 4]]
            if {![llength $found]} {incr fingers}
        }
        set pattern [lindex $found 1]
    }

    # wiring
    lassign [list [fresh] [fresh] [fresh] [fresh] [fresh]] da db ga gb source
    set wiring [pick {plain plain plain source_rail drain_rail shared_gate shared_drain diode cross
        gate_source gate_other sources sources_apart swapped parallel gate_rail drain_source}]
    set expect [expr {$wiring in {sources_apart swapped parallel} ? "refuse" : "build"}]
    set inside no
    switch -- $wiring {
        sources {
            if {[llength $pattern] > 1} {set expect refuse}
            set nets [list A "D $da G $ga S $source" B "D $db G $ga S [fresh]"]
        }
        sources_apart {set nets [list A "D $da G $ga S $source" B "D $db G $gb S [fresh]"]}
        swapped {set nets [list A "D $da G $ga S $source" B "D $source G $ga S $da"]}
        parallel {set nets [list A "D $da G $ga S $source" B "D $da G $ga S $source"]}
        source_rail {set nets [list A "D $da G $ga S $power" B "D $db G $gb S $power"]}
        drain_rail {set nets [list A "D $power G $ga S $source" B "D $db G $gb S $source"]}
        shared_gate {set nets [list A "D $da G $ga S $source" B "D $db G $ga S $source"]}
        shared_drain {set nets [list A "D $da G $ga S $source" B "D $da G $gb S $source"]}
        diode {set nets [list A "D $da G $da S $source" B "D $db G $da S $source"]}
        cross {set nets [list A "D $da G $db S $source" B "D $db G $da S $source"]}
        gate_source {set nets [list A "D $da G $source S $source" B "D $db G $gb S $source"]}
        gate_other {
            set gate [expr {$supply eq "" ? [other $rail] : $rail}]
            set nets [list A "D $da G $gate S $source" B "D $db G $gb S $source"]
        }
        gate_rail {
            set expect refuse
            set nets [list A "D $da G $ga S $source" B "D $db G $gb S $source"]
            foreach letter [pick {A B {A B}}] {
                dict set nets $letter G $power
            }
            if {[chance 0.3]} {
                set ring none
                set inside yes
            }
        }
        drain_source {
            set expect refuse
            set nets [list A "D $da G $ga S $source" B "D $db G $gb S $source"]
            dict set nets [pick {A B}] D $source
        }
        default {set nets [list A "D $da G $ga S $source" B "D $db G $gb S $source"]}
    }

    set text "prim ccpair  name $name  dev $dev  [size $dev]  fingers $fingers  ratio {$ratio}\n"
    append text "pattern {$pattern}  dummies [between 1 3]  ring $ring[options $supply $inside {inside centroid}]\n"
    append text "nets {$nets}\n"
    list text $text wiring $wiring expect $expect
}

# Every terminal of a mirror but the bodies must stay off the supply, and every output must be
# a net of its own.
proc draw_mirror {name} {
    lassign [device] dev rail ring supply power

    # ratio and pattern
    set devices [between 2 5]
    set ratio [list [pick {1 1 2 3}]]
    for {set k 1} {$k < $devices} {incr k} {
        lappend ratio [between 1 4]
    }
    set fingers [between 1 3]
    while {$fingers > 1 && $fingers * [tcl::mathop::+ {*}$ratio] > 40} {
        incr fingers -1
    }
    set rows [between 1 4]
    set found {}
    while {![llength $found]} {
        set found [arrange [lmap share $ratio {expr {$share * $fingers}}] [list $rows 1 2 3 4 5 6]]
        if {![llength $found]} {incr fingers}
    }
    lassign $found rows pattern
    set arrangement [expr {[chance 0.5] ? "rows $rows" : "pattern {$pattern}"}]

    # wiring
    set gate [fresh]
    set source [fresh]
    set wiring [pick {plain plain plain plain plain plain gate_other source_rail gate_rail output_rail
        drain_gate shared_output own_gate}]
    set expect [expr {$wiring in {plain gate_other} ? "build" : "refuse"}]
    set inside no
    if {$wiring eq "gate_other"} {
        set gate [expr {$supply eq "" ? [other $rail] : $rail}]
    }
    if {$wiring eq "gate_rail"} {
        set gate $power
    }
    if {$wiring eq "source_rail"} {
        set source $power
        if {[chance 0.3]} {
            set ring none
            set inside yes
        }
    }
    set nets [list A "D $gate G $gate S $source"]
    set letters [lrange {A B C D E} 1 $devices-1]
    foreach letter $letters {
        dict set nets $letter "D [fresh] G $gate S $source"
    }
    set last [lindex $letters end]
    switch -- $wiring {
        output_rail {dict set nets $last D $power}
        drain_gate {dict set nets $last D $gate}
        shared_output {dict set nets $last D [dict get $nets [lindex {A B} [expr {$devices > 2}]] D]}
        own_gate {dict set nets $last G [fresh]}
    }

    set text "prim mirror  name $name  dev $dev  [size $dev]  fingers $fingers  ratio {$ratio}\n"
    append text "$arrangement  dummies [between 1 3]  ring $ring[options $supply $inside {inside centroid}]\n"
    append text "nets {$nets}\n"
    list text $text wiring $wiring expect $expect
}

# The DAC's nets are fixed, so it is drawn in size and leaves only. One finger gives the reference
# and bit 0 one site each, for which the generator finds no pattern, so the least is two. Rows
# hold at most 16 cells or 24 switches, because every bit doubles the cells.
proc draw_idac {name} {
    global leaves taps rails
    set polarity [pick {nmos pmos}]
    set dev [pick [dict get $leaves $polarity]]
    set switch [pick [dict get $leaves $polarity]]
    set ring [dict get $taps $polarity]
    set supply [renamed [dict get $rails $polarity]]

    set bits [between 1 5]
    set fingers [expr {$bits > 3 ? 2 : [pick {2 2 4}]}]
    set least [expr {max(1, ($fingers << $bits) / 16)}]
    set tries [list [between $least [expr {$least + 3}]]]
    for {set rows $least} {$rows <= $least + 5} {incr rows} {
        lappend tries $rows
    }
    set found {}
    while {![llength $found]} {
        set counts [list $fingers]
        for {set k 0} {$k < $bits} {incr k} {
            lappend counts [expr {$fingers << $k}]
        }
        set found [arrange $counts $tries]
        if {![llength $found]} {incr fingers}
    }
    lassign $found rows pattern
    set cells [expr {[chance 0.7] ? "rows $rows" : "pattern {$pattern}"}]

    set sizes {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend sizes [between 1 3]
    }
    set found {}
    while {![llength $found]} {
        set sites [expr {2 * [tcl::mathop::+ {*}$sizes]}]
        set least [expr {max(2, 2 * (($sites + 47) / 48))}]
        set found [arrange [concat {*}[lmap size $sizes {list $size $size}]] \
            [list [pick [list $least [expr {$least + 2}]]] $least [expr {$least + 2}] [expr {$least + 4}]]]
        if {![llength $found]} {set sizes [lmap size $sizes {expr {2 * $size}}]}
    }
    lassign $found switch_rows switch_pattern
    set switches [expr {[chance 0.7] ? "switch_rows $switch_rows" : "switch_pattern {$switch_pattern}"}]

    set text "prim idac  name $name  bits $bits  dev $dev  [size $dev]  fingers $fingers  $cells\n"
    append text "switch $switch  [size $switch switch_]"
    append text "  switch_fingers {$sizes}  $switches\n"
    append text "dummies [between 1 3]  ring $ring[options $supply no inside]\n"
    list text $text wiring fixed expect build
}

# MIM units are large, so the arrays hold at most 31 units and a second ring of dummies only
# around 6 or fewer.
proc draw_caparray {name} {
    set supply [renamed VSS]
    set power [expr {$supply eq "" ? "VSS" : $supply}]

    set found {}
    while {![llength $found]} {
        set given [pick {{binary 2} {binary 3} {binary 4} {binary 5} whole whole whole}]
        if {$given eq "whole"} {
            set given {}
            foreach k [lrange {0 1 2 3} 0 [between 1 3]] {
                lappend given [between 1 3]
            }
            set weights $given
        } else {
            set weights [lrange {1 2 4 8 16} 0 [lindex $given 1]-1]
        }
        set found [arrange $weights [list [between 1 3] 1 2 3]]
    }
    lassign $found rows pattern
    set units [tcl::mathop::+ {*}$weights]
    set dummies [expr {$units <= 6 && [chance 0.3] ? 2 : 1}]
    set arrangement [expr {[chance 0.6] ? "rows $rows" : "pattern {$pattern}"}]

    # wiring
    set top [fresh]
    set bottom [lmap weight $weights {fresh}]
    set wiring [pick {plain plain plain plain plain bottom_twice bottom_top top_rail bottom_rail}]
    set expect [expr {$wiring eq "plain" ? "build" : "refuse"}]
    set last [expr {[llength $bottom] - 1}]
    switch -- $wiring {
        bottom_twice {lset bottom $last [lindex $bottom 0]}
        bottom_top {lset bottom $last $top}
        top_rail {set top $power}
        bottom_rail {lset bottom $last $power}
    }

    set text "prim caparray  name $name  dev mim_u  [size mim_u]  weights {$given}  $arrangement\n"
    append text "dummies $dummies  ring ptap[options $supply no centroid]  top $top  bottom {$bottom}\n"
    list text $text wiring $wiring expect $expect
}

proc draw_ring {name} {
    set ring [pick {ptap ntap}]
    set rail [expr {$ring eq "ptap" ? "VSS" : "VDD"}]
    set supply [renamed $rail]
    set box [list [format %.3f [expr {[between 1 12000] * 0.005}]] \
        [format %.3f [expr {[between 1 12000] * 0.005}]]]
    set text "prim ring  name $name  ring $ring  box {$box}[options $supply no {}]\n"
    list text $text wiring bare expect build supply [expr {$supply eq "" ? $rail : $supply}]
}

# DICTS
set primitives {ccpair mirror idac caparray ring}
set shares {ccpair 8 mirror 5 idac 3 caparray 4 ring 2}
set wheel {}
dict for {prim share} $shares {
    lappend wheel {*}[lrepeat $share $prim]
}
expr {srand($seed)}
set cells {}
set drawn {}
for {set i 1} {$i <= $count} {incr i} {
    set name fuzz${seed}_$i
    set serial 0
    set prim [pick $wheel]
    set draw [draw_$prim $name]
    dict set draw prim $prim
    spill [file join $work cells $name.tcl] [dict get $draw text]
    dict set drawn $name $draw
    lappend cells $name
}

# GENERATOR AND CHECK
# A refusal is the dict rules' one line. A dict that they accept and that is then not drawn is
# a fault of the generator, and counts as a survivor at the build.
set results {}
set unrun {}
foreach cell $cells {
    set prim [dict get $drawn $cell prim]
    set label "$cell $prim ([dict get $drawn $cell wiring])"
    set log [file join $work $cell.build.out]
    set env(CELL) $cell
    catch {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $work tiles build.tcl] < /dev/null \
            > $log 2>@1
    }
    unset env(CELL)
    set output [extfile::slurp $log]
    set views [lmap {view extension} {mag mag spice spice gds gds} {file join $work build $view $cell.$extension}]
    if {[regexp -line "^built $cell\$" $output] && [llength [lmap path $views {
            expr {[file isfile $path] ? $path : [continue]}}]] == 3} {
        dict set results $cell build built
    } elseif {[regexp -line "^tiles: cells/$cell\\.tcl: (key .*)\$" $output -> line]} {
        dict set results $cell build refused
        dict set results $cell refusal $line
        puts "$label: refused: $line"
        continue
    } else {
        set line "magic stopped before the views were written"
        regexp -line {^tiles: (.*)$} $output -> line
        dict set results $cell build failed
        dict set results $cell build_text $line
        puts "$label: accepted and not built: $line"
        continue
    }

    set status [catch {
        exec [info nameofexecutable] [file join $root checks invariant.tcl] $cell \
            [lindex $views 2] -work [file join $work check $cell] 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    spill [file join $work $cell.check.out] $output\n
    set last [lindex [split [string trim $output] \n] end]
    if {!$status && $last eq "check $cell: pass"} {
        dict set results $cell check passed
    } elseif {[regexp "^check $cell: fail: \\d+ violations?" $last]} {
        set first [lsearch -inline -regexp [split $output \n] "^check $cell: (?!fail: )\\S+: (?!pass)"]
        dict set results $cell check failed
        dict set results $cell check_text [expr {$first eq "" ? $last : $first}]
    } else {
        dict set results $cell check unrun
        lappend unrun "$cell make check: $last"
    }
    puts "$label: built, make check [dict get $results $cell check]"
}
set built [lmap cell $cells {expr {[dict get $results $cell build] eq "built" ? $cell : [continue]}}]

# SIGN-OFF DRC AND LVS
# signoff judges the cells in batches of 25, each under a configuration of its own, so that a run
# that times out costs one batch. Every cell gives signoff the port order of its schematic.
set batch 0
for {set first 0} {$first < [llength $built]} {incr first 25} {
    incr batch
    set group [lrange $built $first [expr {$first + 24}]]
    set quoted [join [lmap cell $group {format {"%s"} $cell}] {, }]
    set text [format {kind = "analog"
kit = "sky130"

[library]
cells = [%s]
layout = "build/fuzz/build/mag/{cell}.mag"
mag_path = ["build/fuzz/leaf"]
schematic = "build/fuzz/build/spice/{cell}.spice"
} $quoted]
    foreach cell $group {
        if {[catch {extfile::subckt [extfile::slurp [file join $work build spice $cell.spice]] $cell} ports]} {
            stop "build/fuzz/build/spice/$cell.spice: $ports"
        }
        append text [format "\n\[\[cell\]\]\nname = \"%s\"\nports = \"%s\"\n" $cell $ports]
    }
    set config fuzz_$batch
    spill [file join $work $config.toml] $text
    set report [file join $root build signoff $config report.json]
    file delete -force $report
    catch {exec signoff run build/fuzz/$config.toml --only drc,lvs > [file join $work $config.out] 2>@1}
    if {![file exists $report]} {
        stop "signoff wrote no report for build/fuzz/$config.toml, see build/fuzz/$config.out"
    }
    file copy -force $report [file join $work $config.json]
    if {[catch {json::json2dict [extfile::slurp $report]} data] || [catch {dict size $data}]} {
        stop "the signoff report of build/fuzz/$config.toml cannot be read (build/fuzz/$config.json)"
    }

    # items
    foreach check {drc lvs} {
        if {[catch {dict get $data checks $check items} items] || ![llength $items]} {
            stop "the signoff report of build/fuzz/$config.toml has no $check items"
        }
        set found {}
        foreach item $items {
            if {[catch {dict get $item name} item_name] || [catch {dict get $item status} status]} {
                stop "the signoff report of build/fuzz/$config.toml has a $check item without name or status"
            }
            set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
            set cell [lindex [split $item_name /] 0]
            if {$cell ni $group} {
                if {$status ne "pass"} {
                    lappend unrun "$config $check: $item_name $status: $text"
                }
                continue
            }
            dict lappend found $cell [list $status "$item_name: $text"]
        }
        foreach cell $group {
            if {$check eq "lvs" && [dict get $drawn $cell prim] eq "ring"} continue
            if {![dict exists $found $cell]} {
                dict set results $cell $check unrun
                lappend unrun "$cell $check: the signoff report has no item for it"
                continue
            }
            set outcome passed
            foreach entry [dict get $found $cell] {
                lassign $entry status text
                if {$status eq "pass"} continue
                if {$status eq "fail" && $outcome ne "unrun"} {
                    if {$outcome eq "passed"} {dict set results $cell ${check}_text $text}
                    set outcome failed
                } elseif {$status ne "fail"} {
                    set outcome unrun
                    lappend unrun "$cell $check: $status $text"
                }
            }
            dict set results $cell $check $outcome
        }
    }
}

# BARE RINGS
# signoff's lvs refuses a schematic with no device, so a bare ring's lvs is the extraction check
# that stands in for it in CI.
foreach cell $built {
    if {[dict get $drawn $cell prim] ne "ring"} continue
    set status [catch {
        exec [info nameofexecutable] [file join $root checks wirecell.tcl] $cell \
            [dict get $drawn $cell supply] [file join $work build mag $cell.mag] \
            [file join $work build spice $cell.spice] 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    spill [file join $work $cell.wirecell.out] $output\n
    set last [lindex [split [string trim $output] \n] end]
    if {!$status && [string match "wirecell $cell: pass*" $last]} {
        dict set results $cell lvs passed
    } elseif {[string match "wirecell $cell: fail: *" $last]} {
        dict set results $cell lvs failed
        dict set results $cell lvs_text $last
    } else {
        dict set results $cell lvs unrun
        lappend unrun "$cell lvs stand-in: $last"
    }
}

# SUMMARY
set lines [list "fuzz: seed $seed, [plural $count dict dicts], run folder build/fuzz"]
set refusals {}
set survivors {}
set unexpected {}
foreach prim [concat $primitives all] {
    set tally [dict create drawn 0 refused 0 built 0 failed 0]
    foreach check {check drc lvs} {
        dict set tally $check {passed 0 failed 0}
    }
    foreach cell $cells {
        if {$prim ne "all" && [dict get $drawn $cell prim] ne $prim} continue
        dict incr tally drawn
        dict incr tally [dict get $results $cell build]
        foreach check {check drc lvs} {
            if {[dict exists $results $cell $check] && [dict get $results $cell $check] ne "unrun"} {
                dict set tally $check [dict get $results $cell $check] \
                    [expr {[dict get $tally $check [dict get $results $cell $check]] + 1}]
            }
        }
    }
    set line "fuzz: $prim: [dict get $tally drawn] drawn, [dict get $tally refused] refused,\
        [dict get $tally built] built, [dict get $tally failed] not built"
    foreach check {check drc lvs} word {{make check} drc lvs} {
        append line ", $word [dict get $tally $check passed] passed [dict get $tally $check failed] failed"
    }
    lappend lines $line
}
foreach cell $cells {
    set label "$cell ([dict get $drawn $cell prim], [dict get $drawn $cell wiring])"
    set expect [dict get $drawn $cell expect]
    set build [dict get $results $cell build]
    if {$build eq "refused"} {
        lappend refusals "$label: [dict get $results $cell refusal]"
        if {$expect ne "refuse"} {
            lappend unexpected "fuzz: refused though drawn to be accepted: $label"
        }
        continue
    }
    if {$expect eq "refuse"} {
        lappend unexpected "fuzz: accepted though drawn to be refused: $label"
    }
    if {$build eq "failed"} {
        lappend survivors "fuzz: survivor $label, build: [dict get $results $cell build_text]"
        continue
    }
    foreach check {check drc lvs} word {{make check} drc lvs} {
        if {[dict exists $results $cell $check] && [dict get $results $cell $check] eq "failed"} {
            lappend survivors "fuzz: survivor $label, $word: [dict get $results $cell ${check}_text]"
        }
    }
}
spill [file join $work refused.txt] [join [concat $refusals {{}}] \n]
set names [lsort -unique [lmap line $survivors {lindex $line 2}]]
lappend lines {*}$survivors {*}$unexpected
foreach step $unrun {
    lappend lines "fuzz: could not run: $step"
}
lappend lines "fuzz: seed $seed, [plural $count dict dicts]: [llength $refusals] refused,\
    [llength $built] built, [plural [llength $names] survivor survivors]"
spill [file join $work summary.txt] [join $lines \n]\n
puts [join $lines \n]
if {[llength $unrun]} {
    stop "[plural [llength $unrun] step steps] could not run"
}
exit 0
