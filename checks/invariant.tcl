#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]

set cell ?
set violations {}
set worst {}

proc say {rule message} {
    puts "check $::cell: $rule: $message"
}

# Ends the check on an input that cannot be judged.
proc finish {reason} {
    puts "check $::cell: fail: $reason"
    exit 1
}

proc violation {rule message} {
    lappend ::violations $rule
    say $rule $message
}

proc slurp {path shown} {
    if {[catch {extfile::slurp $path} text]} {
        finish "cannot read $shown: $text"
    }
    return $text
}

proc um {value} {
    format %.4f [expr {$value * $::dbu}]
}

proc place {x y} {
    return "([um $x], [um $y]) um"
}

proc short {model} {
    regsub {^sky130_fd_pr__} $model {}
}

# ARGUMENTS
set usage "usage: tclsh checks/invariant.tcl CELL GDS ?-work DIR? ?-shapes FILE? ?-ext FILE -scale UM?"
if {[llength $argv] < 2 || [llength $argv] % 2} {
    finish $usage
}
set options [lassign $argv cell gds]
set work [file join $root build check invariant $cell]
set shapefile ""
set extfile ""
set scale ""
foreach {option value} $options {
    switch -- $option {
        -work {set work [file normalize $value]}
        -shapes {set shapefile [file normalize $value]}
        -ext {set extfile [file normalize $value]}
        -scale {set scale $value}
        default {finish $usage}
    }
}
if {($extfile eq "") != ($scale eq "")} {
    finish "-ext and -scale go together"
}
if {$scale ne "" && !([string is double -strict $scale] && $scale > 0)} {
    finish "-scale $scale is not a length in um"
}
if {![file isfile $gds]} {
    finish "no GDS at $gds"
}
set gds [file normalize $gds]
file delete -force $work
file mkdir $work

# SHAPES
# Gates, cap units, site and scope boxes, tap rings and port labels of the GDS, from
# checks/shapes.py, or from a listing that it wrote before, given with -shapes.
if {$shapefile eq ""} {
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
    if {[auto_execok $python] eq ""} {
        finish "$python is not on PATH"
    }
    set status [catch {
        exec $python [file join $root checks shapes.py] $gds $cell > [file join $work shapes.txt] 2>@1
    } message]
    if {![file exists [file join $work shapes.txt]]} {
        finish "checks/shapes.py did not run: [lindex [split $message \n] 0]"
    }
    set text [slurp [file join $work shapes.txt] "the output of checks/shapes.py"]
} else {
    set status 0
    set text [slurp $shapefile "the shape listing $shapefile"]
}
if {[regexp -line {^error: (.*)$} $text -> reason]} {
    finish "shapes: $reason"
}
if {$status} {
    finish "checks/shapes.py did not finish: [lindex [split $message \n] 0]"
}

set layers {}
set gates {}
set caps {}
set site_boxes {}
set scope_boxes {}
set rings {}
set ended 0
set number 0
foreach line [split [string trimright $text \n] \n] {
    incr number
    if {$ended} {
        finish "shapes: line $number after the end: $line"
    }
    if {[catch {llength $line}] || ![llength $line]} {
        finish "shapes: line $number unparsed: $line"
    }
    set fields [lassign $line kind]
    set ok 1
    switch -- $kind {
        shapes {
            set ok [expr {[llength $fields] == 3 && [string is double -strict [lindex $fields 2]]}]
            if {$ok} {set dbu [lindex $fields 2]}
        }
        layer {
            lassign $fields name layer count
            set ok [expr {[llength $fields] == 3 && [string is integer -strict $count]}]
            if {$ok} {dict set layers $name [list $layer $count]}
        }
        port - label {
            lassign $fields name metal x y
            set ok [expr {[llength $fields] == 4 && [string is integer -strict $x]
                && [string is integer -strict $y]}]
        }
        gate - cap {
            set ok [expr {[llength $fields] && [llength $fields] % 4 == 0}]
            foreach value $fields {
                if {![string is integer -strict $value]} {set ok 0}
            }
            if {$ok} {lappend ${kind}s $fields}
        }
        site - scope {
            set ok [expr {[llength $fields] == 4}]
            foreach value $fields {
                if {![string is integer -strict $value]} {set ok 0}
            }
            if {$ok} {
                lassign $fields x0 y0 x1 y1
                set ok [expr {$x0 < $x1 && $y0 < $y1}]
            }
            if {$ok} {lappend ${kind}_boxes $fields}
        }
        ring {
            lassign $fields id type holes x y on labels
            set ok [expr {[llength $fields] == 7 && $type in {ptap ntap}
                && [string is integer -strict $holes] && [string is integer -strict $x]
                && [string is integer -strict $y]}]
            if {$ok} {dict set rings $id [dict create type $type holes $holes x $x y $y \
                on $on labels $labels hole {}]}
        }
        hole {
            set boxes [lassign $fields id]
            set ok [expr {[dict exists $rings $id] && [llength $boxes] && [llength $boxes] % 4 == 0}]
            foreach value $boxes {
                if {![string is integer -strict $value]} {set ok 0}
            }
            if {$ok} {dict set rings $id hole [concat [dict get $rings $id hole] $boxes]}
        }
        end {
            set ended 1
        }
        default {
            set ok 0
        }
    }
    if {!$ok} {
        finish "shapes: line $number unparsed: $line"
    }
}
if {!$ended} {
    finish "shapes: the output of checks/shapes.py stops before its end line"
}
foreach name {diff tap poly capm boundary} {
    if {![dict exists $layers $name]} {
        finish "shapes: no layer line for $name"
    }
}
set site_boxes [lsort -unique $site_boxes]
set scope_boxes [lsort -unique $scope_boxes]

# 5 nm grid in database units
set grid [expr {0.005 / $dbu}]
if {abs($grid - round($grid)) > 1e-9} {
    finish "the GDS database unit of $dbu um does not divide the 5 nm grid"
}
set grid [expr {round($grid)}]
foreach {name shapes} [list gate $gates "cap unit" $caps] {
    foreach boxes $shapes {
        foreach value $boxes {
            if {$value % $grid} {
                lassign $boxes x y
                violation centroid "the $name at [place $x $y] is off the 5 nm grid"
                break
            }
        }
    }
}

# EXTRACTION
# Magic reads the GDS and extracts its flattened copy.
if {$extfile eq ""} {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        finish "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        finish "no $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        finish "magic is not on PATH"
    }
    set body [format {
    gds read %s
    load %s
    flatten %s_flat
    load %s_flat
    extract path .
    extract all
    puts "check: grid [cif scale out]"
} [list $gds] [list $cell] [list $cell] [list $cell]]
    if {[catch {extfile::magic $rcfile $work $body "check: extraction ended"} output]} {
        finish $output
    }
    if {![regexp -line {^check: grid (\S+)$} $output -> scale] || ![string is double -strict $scale]} {
        finish "magic printed no grid"
    }
    set extfile [file join $work ${cell}_flat.ext]
}
if {![file isfile $extfile]} {
    finish "no extraction at $extfile"
}
if {[catch {extfile::devices [extfile::parse [slurp $extfile "the extraction"]]} devices]} {
    finish "extraction: $devices"
}

# Magic's units in database units
set step [expr {$scale / $dbu}]
if {abs($step - round($step)) > 1e-6} {
    finish "Magic's grid of $scale um is no whole number of database units ($dbu um)"
}
set step [expr {round($step)}]

# LAYERS
if {[lindex [dict get $layers tap] 1] == 0} {
    violation ring "the GDS has no shape on the tap layer ([lindex [dict get $layers tap] 0])"
}
proc kind_of {model} {
    if {[regexp {_(n|p)fet_} $model]} {return mos}
    if {[regexp {_cap_mim_} $model]} {return cap}
    return other
}
set counts {mos 0 cap 0 other 0}
foreach device $devices {
    dict incr counts [kind_of [dict get $device model]]
}
foreach {kind rule noun names} {mos gates MOS {poly diff} cap caps MIM capm} {
    if {[dict get $counts $kind] == 0} continue
    foreach name $names {
        if {[lindex [dict get $layers $name] 1] == 0} {
            violation $rule "Magic finds [dict get $counts $kind] $noun devices and the GDS has no\
                shape on the $name layer ([lindex [dict get $layers $name] 0])"
        }
    }
}

# DEVICES, GATES AND CAP UNITS
# Each MOS device of the extraction is matched to the gate that holds Magic's box inside it, and
# each MIM device to the capm area (its top plate) that holds it.
proc inside {box boxes} {
    lassign $box x0 y0 x1 y1
    foreach {a b c d} $boxes {
        if {$a <= $x0 && $b <= $y0 && $x1 <= $c && $y1 <= $d} {return 1}
    }
    return 0
}

proc bounds {boxes} {
    set xs {}
    set ys {}
    foreach {a b c d} $boxes {
        lappend xs $a $c
        lappend ys $b $d
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

set mos {}
set mims {}
set others {}
set owner {}
foreach device $devices {
    set box [lmap value [dict get $device box] {expr {$value * $step}}]
    dict set device at $box
    set model [dict get $device model]
    set kind [kind_of $model]
    switch -- $kind {
        mos {
            lassign {gates 3 "gate, source and drain" gate gates} rule terminals roles one many
            set shapes $gates
        }
        cap {
            lassign {caps 2 "top and bottom plate" "capm area" "capm areas"} rule terminals roles one many
            set shapes $caps
        }
        default {
            lappend others $device
            continue
        }
    }
    if {[llength [dict get $device terminals]] != $terminals} {
        finish "extraction: line [dict get $device line]: [short $model] has\
            [llength [dict get $device terminals]] terminals, not $roles"
    }
    set found {}
    set index 0
    foreach boxes $shapes {
        if {[inside $box $boxes]} {lappend found $index}
        incr index
    }
    if {[llength $found] != 1} {
        lassign $box x y
        violation $rule "[short $model] at [place $x $y] lies on [llength $found] $many of the GDS"
        continue
    }
    set index [lindex $found 0]
    if {[dict exists $owner $kind $index]} {
        lassign [bounds [lindex $shapes $index]] x y
        violation $rule "the $one at [place $x $y] holds more than one device"
        continue
    }
    dict set owner $kind $index 1
    dict set device shape [lindex $shapes $index]
    dict set device bounds [bounds [lindex $shapes $index]]
    if {$kind eq "mos"} {
        regexp {_(n|p)fet_} $model -> polarity
        dict set device polarity $polarity
        lappend mos $device
    } else {
        lappend mims $device
    }
}

proc where {device} {
    lassign [dict get $device bounds] x0 y0 x1 y1
    return "[short [dict get $device model]] at [place [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]"
}

# A MOS dummy cannot conduct between two nets, and a cap dummy has both plates on one net.
proc dummy {device} {
    set terminals [dict get $device terminals]
    if {[llength $terminals] == 2} {
        return [expr {[lindex $terminals 0] eq [lindex $terminals 1]}]
    }
    lassign $terminals gate first second
    expr {$first eq $second || $gate eq [dict get $device substrate]}
}

# SCOPES AND SITES
# A gate or cap unit belongs to the smallest scope box that holds it, the instance of its
# primitive, or to the whole cell where no scope box holds it. Every scope box that holds it must
# hold that smallest one too. Its site box, the fixed box of its leaf, bounds the gaps of its row.
proc area {box} {
    lassign $box x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0)}
}

proc corner {box} {
    place {*}[lrange $box 0 1]
}

set boundary [lindex [dict get $layers boundary] 1]
if {!$boundary && [llength $mos] + [llength $mims]} {
    violation dummies "the GDS has no shape on the boundary layer\
        ([lindex [dict get $layers boundary] 0]), so no row can be judged"
}

proc situate {device} {
    global scope_boxes site_boxes boundary
    set bounds [dict get $device bounds]
    set holders {}
    foreach box $scope_boxes {
        if {[inside $bounds $box]} {lappend holders [list [area $box] $box]}
    }
    set holders [lmap holder [lsort -integer -index 0 $holders] {lindex $holder 1}]
    set scope [lindex $holders 0]
    foreach box [lrange $holders 1 end] {
        if {![inside $scope $box]} {
            violation scope "[where $device] lies in two scope boxes that do not nest, with their\
                lower left corners at [corner $scope] and [corner $box]"
            break
        }
    }
    dict set device scope $scope

    set sites {}
    foreach box $site_boxes {
        if {[inside $bounds $box]} {lappend sites $box}
    }
    if {[llength $sites] == 1} {
        dict set device site [lindex $sites 0]
    } elseif {$boundary} {
        set count [expr {[llength $sites] ? "[llength $sites] site boxes" : "no site box"}]
        violation dummies "[where $device] lies in $count, so its row cannot be judged"
    }
    return $device
}

set mos [lmap device $mos {situate $device}]
set mims [lmap device $mims {situate $device}]

# RINGS
# A closed ring is one tap polygon with one hole. A device belongs to each closed ring whose hole
# holds its box.
set supplies {ptap VSS ntap VDD}
set names {ptap p-tap ntap n-tap}
set closed {}
dict for {id ring} $rings {
    set type [dict get $ring type]
    set corner [place [dict get $ring x] [dict get $ring y]]
    set holes [dict get $ring holes]
    if {$holes != 1} {
        violation ring "the [dict get $names $type] region with its lower left corner at $corner is\
            not a closed ring ([expr {$holes ? "$holes holes" : "no hole"}])"
        continue
    }
    lappend closed $id
    set on [dict get $ring on]
    set supply [dict get $supplies $type]
    set tied [lmap port $on {expr {[string match $supply* $port] ? $port : [continue]}}]
    if {![llength $on]} {
        set labels [dict get $ring labels]
        violation ring "the [dict get $names $type] ring at $corner reaches no labelled port[expr {
            [llength $labels] ? " (only the labels [extfile::names $labels])" : ""}]"
    } elseif {![llength $tied]} {
        violation ring "the [dict get $names $type] ring at $corner is tied to [extfile::names $on],\
            not to a $supply port"
    }
}

set devices_in 0
foreach device [concat $mos $mims $others] {
    set kind [expr {[dict exists $device polarity] && [dict get $device polarity] eq "p" ? "ntap" : "ptap"}]
    set matching {}
    set wrong {}
    foreach id $closed {
        if {![inside [dict get $device at] [dict get $rings $id hole]]} continue
        if {[dict get $rings $id type] eq $kind} {
            lappend matching $id
        } else {
            lappend wrong $id
        }
    }
    set label [expr {[dict exists $device bounds] ? [where $device]
        : "[short [dict get $device model]] at [place {*}[lrange [dict get $device at] 0 1]]"}]
    if {[llength $matching] == 1} {
        incr devices_in
        continue
    }
    if {[llength $matching]} {
        violation ring "$label lies inside [llength $matching] [dict get $names $kind] rings"
    } else {
        set other [expr {$kind eq "ptap" ? "an n-tap" : "a p-tap"}]
        violation ring "$label lies inside no [dict get $names $kind] ring[expr {
            [llength $wrong] ? " (it lies inside $other ring)" : ""}]"
    }
}

# ROWS
# A row is the gates of one primitive instance on one y span inside the same rings, sorted by x,
# and split at every gap between site boxes that is wider than an empty site. The first and last
# device of each part must be dummies: both diffusions on one net, or the gate on the body.
proc rings_of {device} {
    lmap id $::closed {expr {[inside [dict get $device at] [dict get $::rings $id hole]] ? $id : [continue]}}
}

# The span of a device's site box along x for axis 0 and y for axis 1, or {} without a site box.
proc site_span {device axis} {
    if {![dict exists $device site]} {return {}}
    set site [dict get $device site]
    list [lindex $site $axis] [lindex $site [expr {$axis + 2}]]
}

# Sorts {position device} pairs and splits them at every gap between site boxes wider than the
# narrower of the two sites, except at an empty site. An empty site is a gap of exactly one site,
# or a gap with room for only one site where another line of the same instance has a site, given
# as the spans in grid. The second form covers the strap channels between the rows of a cap array
# and the spacing of its ring of dummy units. A device without a site box, already a violation,
# splits nothing on either side. Returns the parts.
proc split_line {members axis grid} {
    set parts {}
    set part {}
    set last {}
    foreach member [lsort -integer -index 0 $members] {
        set span [site_span [lindex $member 1] $axis]
        if {[llength $last] && [llength $span] && $span ne $last} {
            lassign $last last_low last_high
            lassign $span low high
            set gap [expr {$low - $last_high}]
            set narrow [expr {min($high - $low, $last_high - $last_low)}]
            set filled 0
            if {$gap < 2 * $narrow} {
                foreach site $grid {
                    lassign $site a b
                    if {$a >= $last_high && $b <= $low && $b - $a >= $narrow} {set filled 1}
                }
            }
            if {$gap > $narrow && !$filled} {
                lappend parts $part
                set part {}
            }
        }
        lappend part $member
        set last $span
    }
    if {[llength $part]} {lappend parts $part}
    return $parts
}

# Each line, a dict from {scope rings low high} to {position device} pairs, is split into parts,
# and each part must begin and end with a dummy. The command named by message words the violation
# from the line's middle, the end and the device. Returns the count of parts.
proc line_ends {lines axis message} {
    set grids {}
    dict for {key members} $lines {
        foreach member $members {
            set span [site_span [lindex $member 1] $axis]
            if {[llength $span]} {dict lappend grids [lindex $key 0] $span}
        }
    }
    set count 0
    dict for {key members} $lines {
        set at [um [expr {([lindex $key 2] + [lindex $key 3]) / 2.0}]]
        foreach part [split_line $members $axis [lsort -unique [dict get $grids [lindex $key 0]]]] {
            incr count
            foreach {end member} [list begins [lindex $part 0] ends [lindex $part end]] {
                set device [lindex $member 1]
                if {![dummy $device]} {
                    violation dummies [{*}$message $at $end $device]
                }
            }
        }
    }
    return $count
}

proc row_end {at end device} {
    lassign [dict get $device terminals] g d1 d2
    return "the row at y $at um $end with an active device, [where $device]\
        (gate $g, diffusions $d1 and $d2)"
}

proc cap_end {line axis at end device} {
    lassign [dict get $device terminals] top bottom
    return "the $line of cap units at $axis $at um $end with an active unit, [where $device]\
        (plates $top and $bottom)"
}

set rows {}
foreach device $mos {
    lassign [dict get $device bounds] x0 y0 x1 y1
    dict lappend rows [list [dict get $device scope] [rings_of $device] $y0 $y1] [list $x0 $device]
}
set row_count [line_ends $rows 0 row_end]

# CAP ROWS AND COLUMNS
# The cap units of one instance on one y span inside the same rings form a row, sorted by x, and
# those on one x span a column, sorted by y, both split as MOS rows are. Each part begins and ends
# with a dummy, a unit with both plates on one net.
set cap_rows {}
set cap_columns {}
foreach device $mims {
    lassign [dict get $device bounds] x0 y0 x1 y1
    set inner [list [dict get $device scope] [rings_of $device]]
    dict lappend cap_rows [concat $inner [list $y0 $y1]] [list $x0 $device]
    dict lappend cap_columns [concat $inner [list $x0 $x1]] [list $y0 $device]
}
set cap_row_count [line_ends $cap_rows 0 {cap_end row y}]
set cap_column_count [line_ends $cap_columns 1 {cap_end column x}]

# CENTROIDS
# Active fingers are grouped by model, size, gate net and diffusion nets, and active cap units by
# model, size, top plate and bottom plate. Two groups of one primitive instance inside the same
# rings are matched when they share a net. Their area-weighted centroids must coincide on the 5 nm
# grid: sum(area * 2x) of one times the other's area, in whole grid steps.
set groups {}
foreach device [concat $mos $mims] {
    if {[dummy $device]} continue
    set terminals [dict get $device terminals]
    if {[dict exists $device polarity]} {
        set terminals [list [lindex $terminals 0] [lsort [lrange $terminals 1 2]]]
    }
    lassign $terminals first rest
    set key [list [dict get $device scope] [rings_of $device] [dict get $device model] \
        [dict get $device parameters] $first $rest]
    set area 0
    set mx 0
    set my 0
    foreach {a b c d} [dict get $device shape] {
        set a [expr {$a / $grid}]
        set b [expr {$b / $grid}]
        set c [expr {$c / $grid}]
        set d [expr {$d / $grid}]
        set piece [expr {($c - $a) * ($d - $b)}]
        incr area $piece
        incr mx [expr {$piece * ($a + $c)}]
        incr my [expr {$piece * ($b + $d)}]
    }
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create area 0 mx 0 my 0 count 0]
    }
    foreach {name value} [list area $area mx $mx my $my count 1] {
        dict set groups $key $name [expr {[dict get $groups $key $name] + $value}]
    }
}

proc nets_of {key} {
    concat [lindex $key 4] [lindex $key 5]
}

# Names a group by the diffusion or bottom-plate nets that the other group lacks, else its gate
# or top plate.
proc label {key other} {
    set own [lmap net [lindex $key 5] {expr {$net in [nets_of $other] ? [continue] : $net}}]
    if {[llength $own]} {return [join $own /]}
    return "[expr {[kind_of [lindex $key 2]] eq "cap" ? "top plate" : "gate"}] [lindex $key 4]"
}

set keys [lsort [dict keys $groups]]
set pairs 0
set partnered {}
for {set i 0} {$i < [llength $keys]} {incr i} {
    for {set j [expr {$i + 1}]} {$j < [llength $keys]} {incr j} {
        set a [lindex $keys $i]
        set b [lindex $keys $j]
        if {[lrange $a 0 3] ne [lrange $b 0 3]} continue
        set shared 0
        foreach net [nets_of $a] {
            if {$net in [nets_of $b]} {set shared 1}
        }
        if {!$shared} continue
        incr pairs
        dict set partnered $a 1
        dict set partnered $b 1
        set ga [dict get $groups $a]
        set gb [dict get $groups $b]
        set ex [expr {[dict get $ga mx] * [dict get $gb area] - [dict get $gb mx] * [dict get $ga area]}]
        set ey [expr {[dict get $ga my] * [dict get $gb area] - [dict get $gb my] * [dict get $ga area]}]
        if {$ex == 0 && $ey == 0} continue
        foreach name {ga gb} {
            set g [set $name]
            set cx($name) [expr {[dict get $g mx] * $grid / (2.0 * [dict get $g area])}]
            set cy($name) [expr {[dict get $g my] * $grid / (2.0 * [dict get $g area])}]
        }
        set dx [expr {$cx(gb) - $cx(ga)}]
        set dy [expr {$cy(gb) - $cy(ga)}]
        set distance [expr {hypot($dx, $dy)}]
        set first [label $a $b]
        set second [label $b $a]
        violation centroid "the centroids of $first and $second lie [um $distance] um apart\
            ($first at [place $cx(ga) $cy(ga)], $second at [place $cx(gb) $cy(gb)])"
        if {![llength $worst] || $distance > [lindex $worst 0]} {
            set worst [list $distance "$first and $second"]
        }
    }
}
foreach key $keys {
    if {![dict exists $partnered $key]} {
        set count [dict get $groups $key count]
        set several [lrepeat $count x]
        if {[kind_of [lindex $key 2]] eq "cap"} {
            set what "[extfile::plural $several unit units] on top plate [lindex $key 4] and bottom\
                plate [lindex $key 5]"
        } else {
            set what "[extfile::plural $several finger fingers] on gate [lindex $key 4] and\
                diffusions [join [lindex $key 5] { and }]"
        }
        violation centroid "the $count active [short [lindex $key 2]] $what\
            [extfile::plural $several has have] no matched group to compare"
    }
}

# VERDICT
if {![llength $violations]} {
    set scoped [concat $mos $mims]
    set scopes [lmap device $scoped {dict get $device scope}]
    set instances [llength [lsort -unique [lsearch -all -inline -not $scopes {}]]]
    set outside [llength [lsearch -all $scopes {}]]
    if {[llength $scoped]} {
        say scope "pass ([llength $scoped] [extfile::plural $scoped device devices] in $instances\
            primitive [extfile::plural [lrepeat $instances x] instance instances][expr {
            $outside ? " and $outside in none" : ""}], each in one site box)"
    } else {
        say scope "pass (no MOS or cap device)"
    }
    say centroid [expr {$pairs ? "pass ($pairs matched [extfile::plural [lrepeat $pairs x] pair pairs]\
        of active devices, centroids equal on the 5 nm grid)" : "pass (no active device)"}]
    set ends {}
    if {$row_count} {
        lappend ends "$row_count [extfile::plural [lrepeat $row_count x] row rows]"
    }
    if {$cap_row_count} {
        lappend ends "$cap_row_count [extfile::plural [lrepeat $cap_row_count x] row rows] and\
            $cap_column_count [extfile::plural [lrepeat $cap_column_count x] column columns] of\
            cap units"
    }
    say dummies [expr {[llength $ends] ? "pass ([join $ends {, }], a dummy at both ends of each)"
        : "pass (no MOS or cap device)"}]
    say ring "pass ([llength $closed] closed [extfile::plural $closed ring rings] on\
        [extfile::names [lsort -unique [concat {*}[lmap id $closed {dict get $rings $id on}]]]],\
        $devices_in [extfile::plural [lrepeat $devices_in x] device devices] inside)"
    puts "check $cell: pass"
    exit 0
}
set count [llength $violations]
set summary "$count [extfile::plural $violations violation violations]"
if {[llength $worst]} {
    append summary ", the worst centroid offset [um [lindex $worst 0]] um ([lindex $worst 1])"
}
puts "check $cell: fail: $summary"
exit 1
