package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wirecell]
set scratch [file join $root build test wirecell]
cd $root
source [file join $root checks extfile.tcl]

# HELPERS
# Runs the check with environment variables changed for the run. An empty value unsets one.
proc check_with {changes args} {
    global root env
    set saved {}
    dict for {name value} $changes {
        if {[info exists env($name)]} {dict set saved $name $env($name)}
        if {$value eq ""} {unset -nocomplain env($name)} else {set env($name) $value}
    }
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $root checks wirecell.tcl] {*}$args 2>@1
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

proc check {args} {
    check_with {} {*}$args
}

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# Every file under a folder, hidden ones too, with its bytes.
proc tree {dir} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory $dir * .*]] {
        if {[file tail $path] in {. ..}} continue
        if {[file isdirectory $path]} {
            lappend files {*}[tree $path]
        } else {
            lappend files $path [slurp $path]
        }
    }
    return $files
}

# Writes a copy of a view under the scratch folder with one edit, and returns its path from the
# project root and the number of substitutions made.
proc variant {source target pattern replacement} {
    global root scratch
    set count [regsub $pattern [slurp [file join $root $source]] $replacement text]
    spill [file join $scratch $target] $text
    return [list build/test/wirecell/$target $count]
}

# Builds ring_ntap from its dict in a copy of tiles/ and leaf/, as tests/build.test builds its
# bad dicts, once a run, and returns the folder of its views relative to the project root.
proc ntap_views {} {
    global root scratch cases env ntap_built
    set dir [file join $scratch ntap]
    if {[info exists ntap_built]} {
        return build/test/wirecell/ntap/build
    }
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach folder {tiles leaf} {
        file copy [file join $root $folder] [file join $dir $folder]
    }
    file copy [file join $cases ring_ntap.tcl] [file join $dir cells]
    set magic [list magic -dnull -noconsole -rcfile \
        [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
    set env(CELL) ring_ntap
    set log [file join $dir build.out]
    set status [catch {exec {*}$magic [file join $dir tiles build.tcl] > $log 2>@1}]
    unset env(CELL)
    if {$status} {error "ring_ntap did not build, see $log"}
    set ntap_built 1
    return build/test/wirecell/ntap/build
}

# A copy of the schematic of ring_box with one more port on its .subckt line.
proc schematic_with {port target} {
    variant spice/ring_box.spice $target {(?n)^(\.subckt ring_box VSS)$} "\\1 $port"
}

set tie {<< via1 >>\nrect [-0-9 ]+\n}

# MAGIC RUNS ON P-TAP RINGS
test wirecell-built "the built ring_box passes against its built schematic" -body {
    check ring_box VSS build/mag/ring_box.mag build/spice/ring_box.spice
} -result {0 {wirecell ring_box: pass (flat, no device, port VSS as in\
    build/spice/ring_box.spice, p-taps and substrate on VSS, no other net)}}

test wirecell-committed "the committed ring_box passes" -body {
    check ring_box VSS
} -result {0 {wirecell ring_box: pass (flat, no device, port VSS as in spice/ring_box.spice,\
    p-taps and substrate on VSS, no other net)}}

# The status is asked with --ignored because .gitignore hides every *.ext.
test wirecell-leaf "a run leaves leaf/ as it was and writes no .ext there" -body {
    set before [tree [file join $root leaf]]
    set result [check ring_box VSS]
    list [lindex $result 0] [expr {[tree [file join $root leaf]] eq $before}] \
        [glob -nocomplain -directory [file join $root leaf] *.ext] \
        [exec git -C $root status --porcelain --ignored -- leaf] \
        [file exists [file join $root build check wirecell ring_box ring_box_flat.ext]]
} -result {0 1 {} {} 1}

test wirecell-ptap-tie-cut "ring_box without its tie via fails on the substrate node" -body {
    lassign [variant mag/ring_box.mag tie_cut/ring_box.mag $tie {}] mag count
    list $count [check ring_box VSS $mag]
} -match glob -result {1 {1 {wirecell ring_box: fail: substrate node a_*# is not on VSS}}}

test wirecell-ptap-vdd "VDD asked of ring_box fails" -body {
    check ring_box VDD
} -result {1 {wirecell ring_box: fail: VDD is not a port}}

# The wire lies in the hole, clear of the ring and its tie.
proc out_ring {} {
    set wire [list {<< metal2 >>\n} "<< metal2 >>\nrect 1800 1180 2200 1220\n"]
    set label [list {<< labels >>\n} \
        "<< labels >>\nrlabel metal2 1800 1180 1860 1220 0 OUT\nport 2 nsew\n"]
    lassign [variant mag/ring_box.mag out/ring_box.mag {*}$wire] mag wires
    lassign [variant $mag out/ring_box.mag {*}$label] mag labels
    return [list $mag $wires $labels]
}

test wirecell-out-extra "a floating met2 port OUT fails against the one-port schematic" -body {
    lassign [out_ring] mag wires labels
    list $wires $labels [check ring_box VSS $mag]
} -result {1 1 {1 {wirecell ring_box: fail:\
    port OUT is in the layout and not on the .subckt line}}}

test wirecell-out-own-net "the OUT ring passes when the schematic has OUT as well" -body {
    lassign [out_ring] mag
    lassign [schematic_with OUT out/ring_box.spice] spice count
    list $count [check ring_box VSS $mag $spice]
} -result {1 {0 {wirecell ring_box: pass (flat, no device, ports VSS, OUT as in\
    build/test/wirecell/out/ring_box.spice, p-taps and substrate on VSS, no other net)}}}

test wirecell-out-supply "OUT asked as the supply of the OUT ring fails" -body {
    lassign [out_ring] mag
    lassign [schematic_with OUT out/ring_box.spice] spice
    check ring_box OUT $mag $spice
} -result {1 {wirecell ring_box: fail: substrate node VSS is not on OUT}}

test wirecell-port-missing "a schematic port that the layout lacks fails" -body {
    lassign [schematic_with VDD vdd/ring_box.spice] spice count
    list $count [check ring_box VSS mag/ring_box.mag $spice]
} -result {1 {1 {wirecell ring_box: fail: port VDD of the .subckt line is not in the layout}}}

# MAGIC RUNS ON N-TAP RINGS
test wirecell-ntap "the n-tap ring built from its dict passes" -body {
    set views [ntap_views]
    check ring_ntap VDD $views/mag/ring_ntap.mag $views/spice/ring_ntap.spice
} -result {0 {wirecell ring_ntap: pass (flat, no device, port VDD as in\
    build/test/wirecell/ntap/build/spice/ring_ntap.spice, n-taps and their n-well on VDD,\
    substrate on no port, no other net)}}

test wirecell-ntap-tie-cut "the n-tap ring without its tie via fails on its well node" -body {
    set views [ntap_views]
    lassign [variant $views/mag/ring_ntap.mag ntap_cut/ring_ntap.mag $tie {}] mag count
    list $count [check ring_ntap VDD $mag $views/spice/ring_ntap.spice]
} -match glob -result {1 {1 {wirecell ring_ntap: fail: n-tap node w_*# is not on VDD}}}

test wirecell-ntap-vss "VSS asked of the n-tap ring fails" -body {
    set views [ntap_views]
    check ring_ntap VSS $views/mag/ring_ntap.mag $views/spice/ring_ntap.spice
} -result {1 {wirecell ring_ntap: fail: VSS is not a port}}

# MAGIC RUNS THAT FAIL ON THEIR INPUTS
test wirecell-missing-mag "a missing .mag fails" -body {
    file delete -force [file join $scratch missing]
    check ring_box VSS build/test/wirecell/missing/ring_box.mag
} -result {1 {wirecell ring_box: fail: no build/test/wirecell/missing/ring_box.mag}}

test wirecell-missing-spice "a missing schematic fails" -body {
    file delete -force [file join $scratch missing]
    check ring_box VSS mag/ring_box.mag build/test/wirecell/missing/ring_box.spice
} -result {1 {wirecell ring_box: fail: no build/test/wirecell/missing/ring_box.spice}}

# A folder stands in for a file without read permission, which root could still read.
test wirecell-unreadable-spice "a schematic that cannot be read fails" -body {
    set path [file join $scratch unreadable ring_box.spice]
    file delete -force $path
    file mkdir $path
    check ring_box VSS mag/ring_box.mag build/test/wirecell/unreadable/ring_box.spice
} -match glob -result {1 {wirecell ring_box: fail:\
    cannot read build/test/wirecell/unreadable/ring_box.spice: *}}

test wirecell-other-subckt "a schematic without the cell's .subckt line fails" -body {
    set edit [list {\.subckt ring_box} {.subckt ring_other}]
    lassign [variant spice/ring_box.spice other/ring_box.spice {*}$edit] spice count
    list $count [check ring_box VSS mag/ring_box.mag $spice]
} -result {1 {1 {wirecell ring_box: fail:\
    build/test/wirecell/other/ring_box.spice: no .subckt line for ring_box}}}

test wirecell-magic-error "a .mag of an unknown kit fails on the Magic error" -body {
    set edit [list {(?n)^tech sky130A$} {tech nokit}]
    lassign [variant mag/ring_box.mag nokit/ring_box.mag {*}$edit] mag count
    list $count [check ring_box VSS $mag]
} -result {1 {1 {wirecell ring_box: fail: magic: Error in loading technology file}}}

test wirecell-empty "a cell with nothing to extract fails for want of an .ext" -body {
    check empty VSS tests/cases/wirecell/empty.mag tests/cases/wirecell/empty.spice
} -result {1 {wirecell empty: fail:\
    no .ext written (build/check/wirecell/empty/empty_flat.ext)}}

test wirecell-devices "a cell with transistors fails on its first device" -body {
    check ccp_n_abba VSS
} -match glob -result {1 {wirecell ccp_n_abba: fail:\
    device at line * (msubckt sky130_fd_pr__*)}}

test wirecell-usage-short "a missing supply argument fails" -body {
    check ring_box
} -match glob -result {1 {wirecell ?: fail: usage: *}}

test wirecell-usage-long "a fifth argument fails" -body {
    check ring_box VSS mag/ring_box.mag spice/ring_box.spice extra
} -match glob -result {1 {wirecell ?: fail: usage: *}}

# TOOLS
test wirecell-no-magic "magic missing from PATH fails" -body {
    file mkdir [file join $scratch nopath]
    check_with [list PATH [file join $scratch nopath]] ring_box VSS
} -result {1 {wirecell ring_box: fail: magic is not on PATH}}

test wirecell-no-pdk-root "an unset PDK_ROOT fails" -body {
    check_with {PDK_ROOT {}} ring_box VSS
} -result {1 {wirecell ring_box: fail: PDK_ROOT is not set}}

test wirecell-no-kit "a PDK_ROOT without the kit fails" -body {
    file mkdir [file join $scratch nokit_root]
    check_with [list PDK_ROOT [file join $scratch nokit_root]] ring_box VSS
} -match glob -result {1 {wirecell ring_box: fail:\
    no */nokit_root/sky130A/libs.tech/magic/sky130A.magicrc}}

# EXT FRAGMENTS
# Fragments are kept as .txt because .gitignore drops every *.ext, and read with the classes of
# fragment.tech.
proc verdict {case supply ports} {
    set text [slurp [file join $::cases $case.txt]]
    set tech [slurp [file join $::cases fragment.tech]]
    if {[catch {extfile::wirecell $text $tech $supply $ports} reason]} {
        return "fail: $reason"
    }
    return $reason
}

foreach {case supply ports result} {
    ptap                        VSS VSS       ptap
    ntap                        VDD VDD       ntap
    ptap_hr                     VSS VSS       ptap
    ptap_least                  VSS VSS       ptap
    ntap_least                  VDD VDD       ntap
    substrate_alias             VSS VSS       ptap
    alias_before_node           VSS VSS       ptap
    continued_line              VSS VSS       ptap
    second_port_own_net         VSS {VSS OUT} ptap
    second_port_own_net         VSS {OUT VSS} ptap
    ptap                        VDD VSS       {fail: VDD is not a port}
    ntap                        VSS VDD       {fail: VSS is not a port}
    second_port_own_net         OUT {VSS OUT} {fail: substrate node VSS is not on OUT}
    ptap                        VSS {VSS OUT}
        {fail: port OUT of the .subckt line is not in the layout}
    ptap                        VSS {VSS A B}
        {fail: ports A and B of the .subckt line are not in the layout}
    second_port_own_net         VSS VSS
        {fail: port OUT is in the layout and not on the .subckt line}
    second_port_own_net         VSS {VSS VDD}
        {fail: port OUT is in the layout and not on the .subckt line,\
        and port VDD of the .subckt line is not in the layout}
    no_port                     VSS VSS
        {fail: port VSS of the .subckt line is not in the layout}
    port_without_node           VSS VSS       {fail: port VSS at line 7 names no extracted node}
    ports_share_net_vss_first   VSS {VSS GND} {fail: ports GND and VSS share one net}
    ports_share_net_gnd_first   VSS {VSS GND} {fail: ports GND and VSS share one net}
    ptap_tie_cut                VSS VSS       {fail: substrate node a_n82_n82# is not on VSS}
    ntap_tie_cut                VDD VDD       {fail: n-tap node w_n118_n118# is not on VDD}
    ntap_no_well                VDD VDD       {fail: VDD holds n-taps and no n-well}
    ntap_substrate_on_port      VDD VDD       {fail: substrate node VSUBS is on port VDD}
    ntap_off_supply_near_first  VDD VDD
        {fail: n-tap nodes w_4200_0# and w_4600_0# are not on VDD}
    ntap_off_supply_far_first   VDD VDD
        {fail: n-tap nodes w_4200_0# and w_4600_0# are not on VDD}
    ptap_off_supply_near_first  VSS VSS
        {fail: p-tap nodes a_4200_0# and a_4600_0# are not on VSS}
    ptap_off_supply_far_first   VSS VSS
        {fail: p-tap nodes a_4200_0# and a_4600_0# are not on VSS}
    both_taps_p_first           VSS VSS
        {fail: p-tap diffusion on VSS and n-tap diffusion on w_4200_0#, one tap type expected}
    both_taps_n_first           VSS VSS
        {fail: p-tap diffusion on VSS and n-tap diffusion on w_4200_0#, one tap type expected}
    no_tap                      VSS VSS       {fail: no p-tap or n-tap diffusion}
    floating_low_first          VSS VSS
        {fail: nodes m2_1800_1180# and m2_1800_2000# are on no port}
    floating_high_first         VSS VSS
        {fail: nodes m2_1800_1180# and m2_1800_2000# are on no port}
    class_values_differ         VSS VSS
        {fail: resistclasses differ from extract style ngspice(hr) of the tech file}
    class_count_differs         VSS VSS
        {fail: resistclasses differ from extract style ngspice() of the tech file}
    style_unknown               VSS VSS       {fail: tech file has no extract style spice}
    no_style                    VSS VSS       {fail: no style line}
    no_classes                  VSS VSS       {fail: no resistclasses line}
    substrate_one_value_short   VSS VSS       {fail: line 8: garbled substrate line: *}
    port_one_field_short        VSS VSS       {fail: line 7: garbled port line: *}
    port_letter_in_number       VSS VSS       {fail: line 7: garbled port line: *}
    open_quote                  VSS VSS       {fail: line 8: garbled (open quote): *}
    unknown_keyword             VSS VSS       {fail: line 8: unparsed: rect *}
    node_before_classes         VSS VSS
        {fail: line 3: substrate line before resistclasses: *}
    device                      VSS VSS
        {fail: device at line 10 (mosfet sky130_fd_pr__nfet_01v8)}
    fet                         VSS VSS       {fail: device at line 9 (fet nfet)}
    use                         VSS VSS       {fail: use of ring_p_side at line 7 (not flat)}
    no_substrate                VSS VSS       {fail: no substrate node}
    two_substrates_supply_first VSS VSS
        {fail: 2 nodes carry the substrate (VSS, a_4000_n82#)}
    two_substrates_supply_last  VSS VSS
        {fail: 2 nodes carry the substrate (a_4000_n82#, VSS)}
} {
    set name wirecell-text-$case-$supply-[join $ports -]
    test $name "$case.txt asked for $supply against ports $ports" -body {
        verdict $case $supply $ports
    } -match glob -result $result
}

test wirecell-text-empty "an empty .ext fails" -body {
    catch {extfile::wirecell "" [slurp [file join $cases fragment.tech]] VSS VSS} reason
    set reason
} -result {no style line}

# TECH FILE
proc values {style} {
    set tech [slurp [file join $::cases fragment.tech]]
    lmap class [extfile::classes $tech $style] {lindex $class 0}
}

test wirecell-tech-plain "the plain variant reads its own resist lines, a continued one too" -body {
    values ngspice()
} -result {4400000 950000 120000 197000 125}

test wirecell-tech-si "a variant listed with the plain one reads the same lines" -body {
    values ngspice(si)
} -result {4400000 950000 120000 197000 125}

test wirecell-tech-hr "the hr variant reads only its own lines" -body {
    values ngspice(hr)
} -result {4400000 1350000 132000 228000 145}

test wirecell-tech-other "a second style keeps its own classes" -body {
    values other
} -result {1}

test wirecell-tech-types "classes carry their types without the contact star" -body {
    lindex [extfile::classes [slurp [file join $cases fragment.tech]] ngspice()] 3
} -result {197000 {pdiff psd}}

foreach {case style tech result} {
    no_extract ngspice()
        "tech\n fragment\nend\n"
        {tech file has no extract section}
    no_style ngspice()
        "extract\n style other\n resist (nwell)/well 1\nend\n"
        {tech file has no extract style ngspice}
    no_class ngspice()
        "extract\n style ngspice\n resist comment None\nend\n"
        {extract style ngspice() of the tech file has no resistance class}
    garbled ngspice()
        "extract\n style ngspice\n resist (nwell)/well x1\nend\n"
        {tech file line 3: garbled resist line: resist (nwell)/well x1}
    bad_style ngspice((
        "extract\n style ngspice\nend\n"
        {extract style ngspice(( is not NAME(VARIANT)}
} {
    test wirecell-tech-$case "a tech file that gives no classes fails ($case)" -body {
        catch {extfile::classes $tech $style} reason
        set reason
    } -result $result
}

# SCHEMATIC
foreach {case text result} {
    plain       ".subckt ring_box VSS\n.ends\n"                    {VSS}
    upper       "* comment\n.SUBCKT ring_box VSS OUT\n.ENDS\n"     {VSS OUT}
    continued   ".subckt ring_box VSS\n* comment\n+ OUT\n.ends\n"  {VSS OUT}
    parameters  ".subckt ring_box VSS OUT w=1 l=2\n.ends\n"        {VSS OUT}
    params_word ".subckt ring_box VSS params: w=1\n.ends\n"        {VSS}
    other_cell  ".subckt ring_other VSS\n.ends\n"
        {error: no .subckt line for ring_box}
    twice       ".subckt ring_box VSS\n.ends\n.subckt ring_box VSS\n.ends\n"
        {error: 2 .subckt lines for ring_box}
    no_port     ".subckt ring_box\n.ends\n"
        {error: the .subckt line of ring_box has no port}
    repeated    ".subckt ring_box VSS VSS\n.ends\n"
        {error: port VSS twice on the .subckt line of ring_box}
    empty       ""
        {error: no .subckt line for ring_box}
} {
    test wirecell-subckt-$case "ports of a .subckt line ($case)" -body {
        if {[catch {extfile::subckt $text ring_box} ports]} {
            set ports "error: $ports"
        }
        set ports
    } -result $result
}

cleanupTests
