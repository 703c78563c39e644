package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tiles dict.tcl]
source [file join $here .. tiles grid.tcl]
set cases [file join $here cases]

# LEAF STUBS

proc stub_leaf {name} {
    set path [file join $::cases leaf_stub $name.mag]
    if {![file exists $path]} {
        throw {TILES LEAF MISSING} "no leaf $name.mag"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set properties {}
    set section ""
    foreach line $lines {
        if {[regexp {^<< (.*) >>$} $line -> section]} {
            continue
        }
        if {$section eq "properties" && [regexp {^string (\S+) (.*)$} $line -> key value]} {
            dict set properties $key $value
        }
    }
    return $properties
}

proc broken_leaf {name} {
    error "cannot open leaf file"
}

# CASE RUNNER

# Loads and validates a case file under its own base name, as the builder does. A dict
# error is passed on only when it is one line of the form "key KEY, value VALUE: RULE"
# whose errorcode names the same key, and otherwise it comes back as a plain result, so
# that a test expecting the error fails.
proc build {name {leafcmd stub_leaf}} {
    set path [file join $::cases dict $name.tcl]
    try {
        return [tiles::dict::validate [tiles::dict::load $path] $leafcmd $name]
    } trap {TILES DICT} {message options} {
        if {[string first \n $message] >= 0} {
            return "more than one line: $message"
        }
        if {![regexp {^key (\S+), value (.+): (.+)$} $message -> key]} {
            return "not of the form key, value, rule: $message"
        }
        set code [dict get $options -errorcode]
        if {$code ne [list TILES DICT $key]} {
            return "errorcode {$code} does not name key $key: $message"
        }
        return -code error $message
    }
}

# GOOD DICTS

test dict-good-1.0 {the plain ABBA pair gets its defaults} -body {
    set complete [build ccp_n_abba]
    list [dict get $complete centroid] [dict get $complete inside] [dict get $complete supply]
} -result {yes no VSS}

foreach {name supply} {
    ccp_p_quad   VDD
    ccp_n_r12    VSS
    ccp_n_inside VSS
    ccp_n_gap    VSS
    ccp_p_l035   VDD
    ccp_n_l015   VSS
    ccp_n_w042   VSS
    ring_box     VSS
    ring_small   VDD
} {
    test dict-good-$name "$name passes with supply $supply" -body {
        dict get [build $name] supply
    } -result $supply
}

test dict-good-2.0 {whole numbers come back without leading zeros} -body {
    set raw [tiles::dict::load [file join $cases dict ccp_n_abba.tcl]]
    dict set raw fingers 08
    dict set raw ratio {01 1}
    dict set raw pattern {ABBA BAAB ABBA BAAB}
    set complete [tiles::dict::validate $raw stub_leaf]
    list [dict get $complete fingers] [dict get $complete ratio]
} -result {8 {1 1}}

test dict-good-2.1 {without an expected name the name is only checked for form} -body {
    set raw [tiles::dict::load [file join $cases dict bad_name.tcl]]
    dict get [tiles::dict::validate $raw stub_leaf] name
} -result ccp_other

test dict-good-2.2 {a given supply is kept} -body {
    set raw [tiles::dict::load [file join $cases dict ccp_n_abba.tcl]]
    dict set raw supply VSS_PAIR
    tiles::dict::rail [tiles::dict::validate $raw stub_leaf]
} -result VSS_PAIR

# MIRRORS AND DACS
test dict-mirror-1.0 {a mirror keeps its pattern and gets the ring's supply} -body {
    set complete [build mir_n_14]
    list [dict get $complete pattern] [dict get $complete ratio] [dict get $complete supply]
} -result {{BABBB BBBAB} {1 4} VSS}

test dict-mirror-1.1 {rows instead of a pattern take the generated pattern} -body {
    set complete [build mir_p_rows]
    list [dict get $complete pattern] [dict get $complete supply]
} -result {{CBCACBC CBCACBC} VDD}

test dict-mirror-1.2 {a mirror inside a ring one level up keeps its own supply name} -body {
    set complete [build mir_n_inside]
    list [dict get $complete ring] [dict get $complete supply] [dict get $complete pattern]
} -result {none VSS_MIR AB.BA}

test dict-mirror-1.3 {centroid no lets an off-centre mirror through} -body {
    dict get [build mir_n_aabb] pattern
} -result AABB

test dict-idac-1.0 {the DAC's patterns are made for its cells and switches} -body {
    set complete [build idac_n5]
    list [llength [dict get $complete pattern]] [string length [lindex [dict get $complete pattern] 0]] \
        [tiles::pattern::counts [dict get $complete pattern]] [llength [dict get $complete switch_pattern]] \
        [tiles::pattern::counts [dict get $complete switch_pattern]] [dict get $complete supply]
} -result {8 8 {A 2 B 2 C 4 D 8 E 16 F 32} 2 {A 2 B 2 C 2 D 2 E 4 F 4 G 8 H 8 I 16 J 16} VSS}

test dict-idac-1.1 {given patterns are kept} -body {
    set complete [build idac_n2_pattern]
    list [dict get $complete pattern] [dict get $complete switch_pattern]
} -result {{CBAC CABC} {ACBD DBCA}}

test dict-idac-1.2 {a DAC has no device letters of its own} -body {
    tiles::dict::devices [build idac_n5]
} -result {}

# QUERIES

test dict-query-1.0 {devices in letter order} -body {
    tiles::dict::devices [build ccp_n_abba]
} -result {A B}

test dict-query-1.1 {a ring has no devices} -body {
    tiles::dict::devices [build ring_box]
} -result {}

test dict-query-2.0 {dummies of an nmos pair go to VSS} -body {
    tiles::dict::rail [build ccp_n_abba]
} -result VSS

test dict-query-2.1 {dummies of a pmos pair go to VDD} -body {
    tiles::dict::rail [build ccp_p_quad]
} -result VDD

test dict-query-2.2 {an nmos pair without its own ring still has VSS} -body {
    tiles::dict::rail [build ccp_n_inside]
} -result VSS

test dict-query-2.3 {a pmos pair without its own ring has VDD} -body {
    set raw [tiles::dict::load [file join $cases dict ccp_p_quad.tcl]]
    dict set raw ring none
    dict set raw inside yes
    tiles::dict::rail [tiles::dict::validate $raw stub_leaf]
} -result VDD

# BAD DICTS

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt

foreach {name message} [list \
    bad_fingers0 \
        "key fingers, value 0: must be a whole number of at least 1" \
    bad_dummies0 \
        "key dummies, value 0: must be a whole number of at least 1" \
    bad_pfet_l034 \
        "key l, value 0.34: below the PDK minimum L of 0.35 um for $pfet" \
    bad_pfet_leaf_l034 \
        "key l, value 0.34: below the PDK minimum L of 0.35 um for $pfet" \
    bad_nfet_l014 \
        "key l, value 0.14: below the PDK minimum L of 0.15 um for $nfet" \
    bad_nfet_w041 \
        "key w, value 0.41: below the PDK minimum W of 0.42 um for $nfet" \
    bad_l_leaf \
        "key l, value 0.35: must equal the unit L of leaf nlvt_u (0.5 um)" \
    bad_w_leaf \
        "key w, value 1.5: must equal the unit W of leaf nlvt_u (1.0 um)" \
    bad_l_grid \
        "key l, value 0.502: must lie on the 0.005 um grid" \
    bad_w_text \
        "key w, value 1.0um: must be a number in um above 0" \
    bad_ratio_counts \
        "key ratio, value {1 2}: device B needs ratio 2 times 2 fingers = 4 sites, and the pattern holds 2" \
    bad_ratio_zero \
        "key ratio, value {0 1}: must be whole numbers of at least 1" \
    bad_ratio_length \
        "key ratio, value {1 1 1}: must give one whole number for each of the devices A, B" \
    bad_pattern_letter \
        "key pattern, value ABCBA: letter C names no device in nets" \
    bad_pattern_absent \
        "key pattern, value ABBA: device C of nets does not appear" \
    bad_pattern_ragged \
        "key pattern, value {ABBA BAA}: rows differ in length (row 0 has 4 sites, row 1 has 3)" \
    bad_pattern_char \
        "key pattern, value AB_A: row 0 (AB_A) holds a character other than the letters A to Z and ." \
    bad_pattern_aabb \
        "key pattern, value AABB: centroids of A and B must coincide, and they differ by -2 sites in x and 0 in y (centroid no allows this)" \
    bad_centroid_value \
        "key centroid, value maybe: must be yes or no" \
    bad_unknown_key \
        "key colour, value red: unknown key for prim ccpair" \
    bad_missing_key \
        "key dummies, value (none): must be given for prim ccpair" \
    bad_repeated_key \
        "key fingers, value 4: key given more than once" \
    bad_missing_leaf \
        "key dev, value nlvt_x: names no leaf (there is no nlvt_x.mag)" \
    bad_leaf_kind \
        "key dev, value ring_p_s: leaf is of kind ring, and a ccpair needs nmos or pmos" \
    bad_leaf_no_l \
        "key dev, value nlvt_nol: leaf gives no usable l" \
    bad_leaf_device \
        "key dev, value phvt_u: device sky130_fd_pr__pfet_01v8_hvt of the leaf has no PDK minimum in the library" \
    bad_prim_other \
        "key prim, value diffpair: must be one of ccpair, mirror, idac, caparray, ring" \
    bad_name \
        "key name, value ccp_other: must equal the file's base name bad_name" \
    bad_ring_ntap_nmos \
        "key ring, value ntap: an ntap ring goes around pmos, and leaf nlvt_u is nmos" \
    bad_ring_ptap_pmos \
        "key ring, value ptap: a ptap ring goes around nmos, and leaf plvt_u is pmos" \
    bad_ring_none \
        "key ring, value none: allowed only with inside yes, where a ring one level up encloses the cell" \
    bad_ring_value \
        "key ring, value nwell: must be ptap, ntap or none" \
    bad_inside_value \
        "key inside, value maybe: must be yes or no" \
    bad_nets_lower \
        "key nets, value {A {D DA G GA S S} B {D DB G gb S S}}: net gb on terminal G of device B must be a capital letter followed by capitals, digits or _" \
    bad_nets_terminals \
        "key nets, value {A {D DA G GA S S} B {D DB G GB}}: device B must give exactly the terminals D, G and S" \
    bad_nets_order \
        "key nets, value {B {D DB G GB S S} A {D DA G GA S S}}: devices must be named A, B, C and so on in order, and device 1 is B" \
    bad_nets_one \
        "key nets, value {A {D DA G GA S S}}: a ccpair needs at least devices A and B" \
    bad_nets_three \
        "key nets, value {A {D DA G GA S S} B {D DB G GB S S} C {D DC G GC S S}}: a ccpair has exactly the devices A and B, which are wired as mirror images" \
    bad_supply \
        "key supply, value vss: must be a net name, a capital letter followed by capitals, digits or _" \
    bad_supply_prefix \
        "key supply, value AGND: the supply of this ring must begin with VSS" \
    bad_supply_ntap \
        "key supply, value VSS_PAIR: the supply of this ring must begin with VDD" \
    bad_box_zero \
        "key box, value {20 0}: must be two numbers above 0, the inner width and height in um" \
    bad_box_grid \
        "key box, value {20 12.003}: must lie on the 0.005 um grid" \
    bad_box_one \
        "key box, value 20: must be two numbers, the inner width and height in um" \
    bad_ring_prim_none \
        "key ring, value none: must be ptap or ntap for prim ring" \
    bad_ring_prim_dev \
        "key dev, value nlvt_u: unknown key for prim ring" \
    bad_mir_one \
        "key nets, value {A {D G G G S S}}: a mirror needs at least devices A and B" \
    bad_mir_diode \
        "key nets, value {A {D DA G G S S} B {D DB G G S S}}: device A is the reference and must be diode-connected, with D equal to G" \
    bad_mir_gate_source \
        "key nets, value {A {D S G S S S} B {D DB G S S S}}: the reference's gate and source must be different nets" \
    bad_mir_gate \
        "key nets, value {A {D G G G S S} B {D DB G GB S S}}: device B must take its gate from the reference's net G" \
    bad_mir_source \
        "key nets, value {A {D G G G S S} B {D DB G G S SB}}: device B must share the source net S of the reference" \
    bad_mir_drain \
        "key nets, value {A {D G G G S S} B {D S G G S S}}: the drain S of device B must be an output of its own" \
    bad_mir_shared \
        "key nets, value {A {D G G G S S} B {D DB G G S S} C {D DB G G S S}}: the drain DB of device C must be an output of its own" \
    bad_mir_supply \
        "key nets, value {A {D G G G S VSS} B {D DB G G S VSS}}: net VSS is the ring's supply, which only bodies and dummies take" \
    bad_mir_both \
        "key rows, value 2: give either pattern or rows, not both" \
    bad_mir_neither \
        "key pattern, value (none): pattern or rows must be given" \
    bad_mir_rows0 \
        "key rows, value 0: must be a whole number of at least 1" \
    bad_mir_rows_none \
        "key rows, value 1: no centroid-true pattern for counts {1 3} in 1 rows, so pattern must be given" \
    bad_mir_count \
        "key pattern, value {BBABB BBBBB}: letter A must take 2 sites, and the pattern gives it 1" \
    bad_mir_centroid \
        "key pattern, value {ABBBB ABBBB}: centroids of A and B must coincide, and they differ by -5/2 sites in x and 0 in y (centroid no allows this)" \
    bad_mir_unmirrored \
        "key pattern, value {BA.. AB.. ABBA}: rows 0 and 2 hold 1 and 2 of letter A, and rows equally far from the middle must hold the same count of each letter (centroid no allows this)" \
    bad_mir_leaf \
        "key dev, value ring_p_s: leaf is of kind ring, and a mirror needs nmos or pmos" \
    bad_mir_key \
        "key switch, value nlvt_u: unknown key for prim mirror" \
    bad_idac_bits0 \
        "key bits, value 0: must be a whole number from 1 to 13, two switch letters a bit" \
    bad_idac_bits14 \
        "key bits, value 14: must be a whole number from 1 to 13, two switch letters a bit" \
    bad_idac_switch_leaf \
        "key switch, value nlvt_x: names no leaf (there is no nlvt_x.mag)" \
    bad_idac_switch_kind \
        "key switch, value plvt_u: leaf is pmos, and the cells' leaf nlvt_l4 is nmos" \
    bad_idac_switch_w \
        "key switch_w, value 2.0: must equal the unit W of leaf nlvt_u (1.0 um)" \
    bad_idac_sizes \
        "key switch_fingers, value {2 2 4 8}: must give one whole number for each of the 5 bits" \
    bad_idac_sizes0 \
        "key switch_fingers, value {0 2 4 8 16}: must be whole numbers of at least 1" \
    bad_idac_rows_none \
        "key rows, value 1: no centroid-true pattern for counts {1 1 2} in 1 rows, so pattern must be given" \
    bad_idac_count \
        "key pattern, value {CBBACBC CBCABBC}: letter B must take 2 sites, and the pattern gives it 6" \
    bad_idac_letter \
        "key pattern, value {CBCACBC CBCDCBC}: letter D names no device in the cells" \
    bad_idac_switch_centroid \
        "key switch_pattern, value {ABCD ABCD}: centroids of A and D must coincide, and they differ by -3 sites in x and 0 in y" \
    bad_idac_switch_rows \
        "key switch_rows, value 1: must give an even number of rows, half below the cells and half above" \
    bad_idac_ring \
        "key ring, value ntap: an ntap ring goes around pmos, and leaf nlvt_l4 is nmos" \
] {
    test dict-bad-$name "$name fails in one line" -body {
        build $name
    } -returnCodes error -match exact -result $message
}

# DEVICES THAT THE LAYOUT CHECKS WOULD COUNT AS DUMMIES
foreach {name message} {
    bad_ccp_gate_vss
        "key nets, value {A {D DA G VSS S S} B {D DB G GB S S}}: the gate of device A is on the supply VSS, and the layout checks take a device gated on its supply for a dummy"
    bad_ccp_gate_vdd
        "key nets, value {A {D DA G VDD S S} B {D DB G GB S S}}: the gate of device A is on the supply VDD, and the layout checks take a device gated on its supply for a dummy"
    bad_ccp_drain_source
        "key nets, value {A {D DA G GA S S} B {D S G GB S S}}: device B has its drain and source on one net S, and the layout checks take such a device for a dummy"
    bad_ccp_gate_key
        "key nets, value {A {D DA G GA S S} B {D DB G VSS_PAIR S S}}: the gate of device B is on the supply VSS_PAIR, and the layout checks take a device gated on its supply for a dummy"
    bad_ccp_gate_inside
        "key nets, value {A {D DA G VDD S S} B {D DB G VDD S S}}: the gate of device A is on the supply VDD, and the layout checks take a device gated on its supply for a dummy"
    bad_ccp_gate_inside_key
        "key nets, value {A {D DA G VSS_IN S S} B {D DB G GB S S}}: the gate of device A is on the supply VSS_IN, and the layout checks take a device gated on its supply for a dummy"
    bad_mir_supply_vdd
        "key nets, value {A {D VDD G VDD S S} B {D DB G VDD S S}}: net VDD is the ring's supply, which only bodies and dummies take"
    bad_mir_supply_inside
        "key nets, value {A {D GM G GM S VSS_MIR} B {D OUT G GM S VSS_MIR}}: net VSS_MIR is the ring's supply, which only bodies and dummies take"
    bad_cap_bottom_supply
        "key bottom, value {B0 B1 VSS_CAP B3}: net VSS_CAP is used twice among top, bottom and supply"
} {
    test dict-dummy-$name "$name fails in one line" -body {
        build $name
    } -returnCodes error -match exact -result $message
}

# A source or drain on the supply, a gate on another rail or on the other device's drain, and a
# gate on the source leave a device that conducts.
foreach {name supply} {
    ccp_n_source_vss  VSS
    ccp_p_source_vdd  VDD
    ccp_n_drain_vss   VSS
    ccp_n_gate_other  VSS_PAIR
    ccp_n_diode       VSS
    ccp_n_gate_source VSS
} {
    test dict-active-$name "$name passes with supply $supply" -body {
        dict get [build $name] supply
    } -result $supply
}

# PAIRS THAT THE LAYOUT CHECKS CAN COMPARE, AND THAT THE CHANNELS CAN CARRY
foreach {name message} {
    bad_ccp_swapped
        "key nets, value {A {D X G Y S Z} B {D Z G Y S X}}: devices A and B have the same gate and diffusion nets, so the layout checks see one device with no partner to compare"
    bad_ccp_parallel
        "key nets, value {A {D X G Y S Z} B {D X G Y S Z}}: devices A and B have the same gate and diffusion nets, so the layout checks see one device with no partner to compare"
    bad_ccp_rows_sources
        "key nets, value {A {D DA G X S VSS} B {D DB G X S SB}}: devices A and B must have one source net in a pattern of more than one row, because each channel between rows carries one source track for both"
} {
    test dict-pair-$name "$name fails in one line" -body {
        build $name
    } -returnCodes error -match exact -result $message
}

foreach name {ccp_n_sources_row ccp_n_swapped_gate} {
    test dict-pair-$name "$name passes" -body {
        dict get [build $name] supply
    } -result VSS
}

# Survivors of make fuzz SEED=7321 COUNT=200 at commit 7bb5f9c, refused since. Their leaves are
# the library's own.
foreach {name message} {
    fuzz7321_47
        "key nets, value {A {D TAIL1 G IN3 S X5} B {D N2 G X4 S TAIL6}}: devices A and B share no net, and the layout checks compare two devices only through a net that they share"
    fuzz7321_136
        "key nets, value {A {D IN1 G X3 S X5} B {D N2 G IN4 S BIAS6}}: devices A and B share no net, and the layout checks compare two devices only through a net that they share"
    fuzz7321_142
        "key nets, value {A {D BIAS1 G OUT3 S TAIL5} B {D BIAS2 G N4 S X6}}: devices A and B share no net, and the layout checks compare two devices only through a net that they share"
} {
    test dict-fuzz-$name "$name fails in one line" -body {
        build $name tiles::grid::unit
    } -returnCodes error -match exact -result $message
}

# CAPARRAY
test dict-cap-1.0 {binary 4 in 3 rows gets the point-symmetric pattern with bit 0 at the centre} -body {
    set complete [build cap_b4]
    list [dict get $complete weights] [dict get $complete pattern] [dict get $complete supply] \
        [dict exists $complete rows] [tiles::dict::rail $complete]
} -result {{1 2 4 8} {DCDBD DCACD DBDCD} VSS 0 VSS}

test dict-cap-1.1 {a given pattern and weights are kept} -body {
    set complete [build cap_pattern]
    list [dict get $complete weights] [dict get $complete pattern] [dict get $complete centroid]
} -result {{1 2 4 8} {DCDBD DCACD DBDCD} yes}

test dict-cap-1.2 {a given supply is kept and is the rail} -body {
    tiles::dict::rail [build cap_supply]
} -result VSS_CAP

foreach {name message} {
    bad_cap_leaf_kind
        "key dev, value nlvt_u: leaf is of kind nmos, and a caparray needs cap"
    bad_cap_leaf_no_device
        "key dev, value mim_nodev: leaf gives no device"
    bad_cap_w_leaf
        "key w, value 5: must equal the unit W of leaf mim_u (10.0 um)"
    bad_cap_l_grid
        "key l, value 10.001: must lie on the 0.005 um grid"
    bad_cap_weights_zero
        "key weights, value {1 0 2}: must be whole numbers of at least 1"
    bad_cap_weights_one
        "key weights, value 4: must give 2 to 26 weights, one a letter of the pattern"
    bad_cap_weights_empty
        "key weights, value {}: must be whole numbers, or binary and a bit count"
    bad_cap_binary_1
        "key weights, value {binary 1}: binary takes one bit count from 2 to 8"
    bad_cap_binary_9
        "key weights, value {binary 9}: binary takes one bit count from 2 to 8"
    bad_cap_dummies0
        "key dummies, value 0: must be a whole number of at least 1"
    bad_cap_top_lower
        "key top, value t: must be a net name, a capital letter followed by capitals, digits or _"
    bad_cap_top_supply
        "key top, value VSS: must differ from the supply"
    bad_cap_bottom_count
        "key bottom, value {B0 B1 B2}: must name one net for each of the 4 weights"
    bad_cap_bottom_twice
        "key bottom, value {B0 B1 B1 B3}: net B1 is used twice among top, bottom and supply"
    bad_cap_bottom_top
        "key bottom, value {B0 T B2 B3}: net T is used twice among top, bottom and supply"
    bad_cap_bottom_lower
        "key bottom, value {B0 b1 B2 B3}: net b1 must be a capital letter followed by capitals, digits or _"
    bad_cap_both
        "key rows, value 3: give either pattern or rows, not both"
    bad_cap_neither
        "key pattern, value (none): pattern or rows must be given"
    bad_cap_rows_none
        "key rows, value 2: no centroid-true pattern for counts {1 2 4 8} in 2 rows, so pattern must be given"
    bad_cap_rows_zero
        "key rows, value 0: must be a whole number of at least 1"
    bad_cap_pattern_gap
        "key pattern, value {DCDBD DC.CD DBDCD}: an empty site would cut the top-plate strap of its row"
    bad_cap_pattern_letter
        "key pattern, value {DCDBD DCECD DBDCD}: letter E names no device in weights"
    bad_cap_pattern_count
        "key pattern, value {DCDBD DCACD DBDAD}: letter A must take 1 site, and the pattern gives it 2"
    bad_cap_pattern_centroid
        "key pattern, value {ABBCC CCDDD DDDDD}: centroids of A and D must coincide, and they differ by -19/8 sites in x and -13/8 in y (centroid no allows this)"
    bad_cap_ring
        "key ring, value ntap: must be ptap for prim caparray"
    bad_cap_supply
        "key supply, value VDD: the supply of this ring must begin with VSS"
    bad_cap_unknown_key
        "key fingers, value 2: unknown key for prim caparray"
    bad_cap_missing_bottom
        "key bottom, value (none): must be given for prim caparray"
} {
    test dict-$name "$name fails in one line" -body {
        build $name
    } -returnCodes error -match exact -result $message
}

# FILE FAULTS

test dict-file-1.0 {an unbalanced brace fails on the file} -body {
    build bad_unbalanced
} -returnCodes error -match glob \
    -result "key -, value */bad_unbalanced.tcl: file is not a well-formed Tcl list (unmatched open brace in list)"

test dict-file-1.1 {an odd number of words fails on the file} -body {
    build bad_odd_words
} -returnCodes error -match glob \
    -result "key -, value */bad_odd_words.tcl: file holds 21 words, and a dict needs an even number"

test dict-file-1.2 {a missing file fails} -body {
    build no_such_cell
} -returnCodes error -match glob \
    -result "key -, value */no_such_cell.tcl: file cannot be read (no such file or directory)"

test dict-file-1.3 {a non-dict given to validate fails} -body {
    tiles::dict::validate {prim ccpair name} stub_leaf
} -returnCodes error -match exact -result "key -, value {prim ccpair name}: must be a Tcl dict (an even number of words)"

test dict-file-1.4 {a leaf that cannot be read fails on dev} -body {
    build ccp_n_abba broken_leaf
} -returnCodes error -match exact -result "key dev, value nlvt_u: leaf cannot be read (cannot open leaf file)"

# UNBUILT PRIMITIVES

test dict-prim-unbuilt "a primitive of the list without keys yet is refused" -setup {
    set saved $tiles::dict::primitives
    lappend tiles::dict::primitives future
} -body {
    tiles::dict::validate {prim future name x} stub_leaf
} -cleanup {
    set tiles::dict::primitives $saved
} -returnCodes error -match exact -result "key prim, value future: primitive not built yet"

test dict-prim-1.0 {a dict without prim fails} -body {
    tiles::dict::validate {name ccp_n_abba} stub_leaf
} -returnCodes error -match exact -result "key prim, value (none): must be given"

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0 && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit 1
}
