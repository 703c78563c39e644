namespace eval tiles::dict {
    namespace export load validate devices rail

    variable here [file dirname [file normalize [info script]]]

    variable primitives {ccpair mirror idac caparray ring}

    # KEYS OF EACH BUILT PRIMITIVE
    variable keys {
        ccpair {
            required {prim name dev w l fingers ratio pattern dummies ring nets}
            optional {centroid inside supply}
        }
        mirror {
            required {prim name dev w l fingers ratio dummies ring nets}
            optional {pattern rows centroid inside supply}
        }
        idac {
            required {prim name bits dev w l fingers switch switch_w switch_l switch_fingers dummies ring}
            optional {pattern rows switch_pattern switch_rows inside supply}
        }
        ring {
            required {prim name ring box}
            optional {supply}
        }
        caparray {
            required {prim name dev w l weights dummies ring top bottom}
            optional {pattern rows centroid supply}
        }
    }

    # PDK MINIMUMS IN NM
    # Taken from lmin and wmin of the PDK's own device generator (libs.tech/magic/sky130A.tcl).
    variable minimum {
        sky130_fd_pr__nfet_01v8     {w 420 l 150}
        sky130_fd_pr__pfet_01v8     {w 420 l 150}
        sky130_fd_pr__nfet_01v8_lvt {w 420 l 150}
        sky130_fd_pr__pfet_01v8_lvt {w 420 l 350}
        sky130_fd_pr__nfet_03v3_nvt {w 420 l 500}
    }
}

if {[info commands ::tiles::pattern::rows] eq ""} {
    source [file join $::tiles::dict::here pattern.tcl]
}

# ERRORS

proc tiles::dict::Fail {key value rule} {
    set value [OneLine $value]
    if {$value eq "" || [string first " " $value] >= 0} {
        set value "{$value}"
    }
    throw [list TILES DICT $key] "key $key, value $value: [OneLine $rule]"
}

proc tiles::dict::OneLine {text} {
    string trim [regsub -all {\s+} $text " "]
}

# LOADING

proc tiles::dict::load {path} {
    if {[catch {open $path r} channel options]} {
        Fail - $path "file cannot be read ([lindex [dict get $options -errorcode] end])"
    }
    try {
        fconfigure $channel -encoding utf-8
        set text [read $channel]
    } finally {
        close $channel
    }

    if {[catch {llength $text} size]} {
        Fail - $path "file is not a well-formed Tcl list ($size)"
    }
    if {$size % 2} {
        Fail - $path "file holds $size words, and a dict needs an even number"
    }

    # A repeated key would silently override the first one, so it is refused here.
    set seen {}
    foreach {key value} $text {
        if {$key in $seen} {
            Fail $key $value "key given more than once"
        }
        lappend seen $key
    }
    return $text
}

# VALIDATION

proc tiles::dict::validate {raw leafcmd {name ""}} {
    variable primitives
    variable keys

    if {[catch {llength $raw} size] || $size % 2} {
        Fail - $raw "must be a Tcl dict (an even number of words)"
    }

    # primitive
    if {![dict exists $raw prim]} {
        Fail prim (none) "must be given"
    }
    set prim [dict get $raw prim]
    if {$prim ni $primitives} {
        Fail prim $prim "must be one of [join $primitives {, }]"
    }
    if {![dict exists $keys $prim]} {
        Fail prim $prim "primitive not built yet"
    }

    # key set
    set required [dict get $keys $prim required]
    set allowed [concat $required [dict get $keys $prim optional]]
    dict for {key value} $raw {
        if {$key ni $allowed} {
            Fail $key $value "unknown key for prim $prim"
        }
    }
    foreach key $required {
        if {![dict exists $raw $key]} {
            Fail $key (none) "must be given for prim $prim"
        }
    }

    # cell name
    set cell [dict get $raw name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        Fail name $cell "must be letters, digits and _, and not begin with a digit"
    }
    if {$name ne "" && $cell ne $name} {
        Fail name $cell "must equal the file's base name $name"
    }

    switch -- $prim {
        ring {return [Ring $raw]}
        mirror {return [Mirror $raw $leafcmd]}
        idac {return [Idac $raw $leafcmd]}
        caparray {return [Caparray $raw $leafcmd]}
    }
    return [Ccpair $raw $leafcmd]
}

# The unit leaf, fingers, dummies and devices of a pair or a mirror.
proc tiles::dict::Devices {raw leafcmd prim} {
    set leaf [Unit $raw $leafcmd $prim dev w l]
    list $leaf [Count $raw fingers] [Count $raw dummies] [Nets [dict get $raw nets] $prim]
}

proc tiles::dict::Ccpair {raw leafcmd} {
    lassign [Devices $raw $leafcmd ccpair] leaf fingers dummies devices
    set nets [dict get $raw nets]

    # pattern
    set pattern [dict get $raw pattern]
    set counts [Letters pattern $pattern $devices]

    if {[llength $devices] != 2} {
        Fail nets $nets "a ccpair has exactly the devices A and B, which are wired as mirror images"
    }

    # ratio
    set ratio [Ratio $raw $devices]
    foreach letter $devices count $ratio {
        set sites [expr {$count * $fingers}]
        if {[dict get $counts $letter] != $sites} {
            Fail ratio $ratio "device $letter needs ratio $count times $fingers fingers = $sites sites,\
                and the pattern holds [dict get $counts $letter]"
        }
    }

    # centroid
    set centroid [Choice $raw centroid yes {yes no}]
    if {$centroid eq "yes"} {
        Centred pattern $pattern " (centroid no allows this)"
    }

    lassign [Enclosure $raw $leaf] inside supply

    # devices that the layout checks would count as dummies
    foreach letter $devices {
        set drain [dict get $nets $letter D]
        if {[dict get $nets $letter G] eq $supply} {
            Fail nets $nets "the gate of device $letter is on the supply $supply, and the layout checks\
                take a device gated on its supply for a dummy"
        }
        if {$drain eq [dict get $nets $letter S]} {
            Fail nets $nets "device $letter has its drain and source on one net $drain, and the layout\
                checks take such a device for a dummy"
        }
    }

    # devices that the layout checks can compare
    set a [dict get $nets A]
    set b [dict get $nets B]
    if {![llength [lmap net [dict values $a] {expr {$net in [dict values $b] ? $net : [continue]}}]]} {
        Fail nets $nets "devices A and B share no net, and the layout checks compare two devices only\
            through a net that they share"
    }
    if {[dict get $a G] eq [dict get $b G] && [lsort [list [dict get $a D] [dict get $a S]]] eq
            [lsort [list [dict get $b D] [dict get $b S]]]} {
        Fail nets $nets "devices A and B have the same gate and diffusion nets, so the layout checks\
            see one device with no partner to compare"
    }

    # one source track between rows
    if {[llength [tiles::pattern::rows $pattern]] > 1 && [dict get $a S] ne [dict get $b S]} {
        Fail nets $nets "devices A and B must have one source net in a pattern of more than one row,\
            because each channel between rows carries one source track for both"
    }

    dict replace $raw fingers $fingers dummies $dummies ratio $ratio centroid $centroid \
        inside $inside supply $supply
}

proc tiles::dict::Mirror {raw leafcmd} {
    lassign [Devices $raw $leafcmd mirror] leaf fingers dummies devices
    set nets [dict get $raw nets]
    set ratio [Ratio $raw $devices]
    lassign [Enclosure $raw $leaf] inside supply

    # reference and outputs
    set gate [dict get $nets A G]
    set source [dict get $nets A S]
    if {[dict get $nets A D] ne $gate} {
        Fail nets $nets "device A is the reference and must be diode-connected, with D equal to G"
    }
    if {$gate eq $source} {
        Fail nets $nets "the reference's gate and source must be different nets"
    }
    set outputs {}
    foreach letter [lrange $devices 1 end] {
        set drain [dict get $nets $letter D]
        if {[dict get $nets $letter G] ne $gate} {
            Fail nets $nets "device $letter must take its gate from the reference's net $gate"
        }
        if {[dict get $nets $letter S] ne $source} {
            Fail nets $nets "device $letter must share the source net $source of the reference"
        }
        if {$drain in [list $gate $source {*}$outputs]} {
            Fail nets $nets "the drain $drain of device $letter must be an output of its own"
        }
        lappend outputs $drain
    }
    foreach net [list $gate $source {*}$outputs] {
        if {$net eq $supply} {
            Fail nets $nets "net $net is the ring's supply, which only bodies and dummies take"
        }
    }

    set centroid [Choice $raw centroid yes {yes no}]
    set counts [lmap count $ratio {expr {$count * $fingers}}]
    set pattern [Arrangement $raw pattern rows $counts nets]
    if {$centroid eq "yes"} {
        Balanced pattern $pattern " (centroid no allows this)"
    }

    dict replace $raw fingers $fingers dummies $dummies ratio $ratio pattern $pattern \
        centroid $centroid inside $inside supply $supply
}

# The cells of a binary current DAC are letters A (the reference) and B onwards (bits 0
# onwards); its switches are letters A and B (bit 0 on and off), C and D (bit 1) and so on.
proc tiles::dict::Idac {raw leafcmd} {
    set bits [dict get $raw bits]
    if {![tiles::pattern::Whole $bits] || [tiles::pattern::Integer $bits] > 13} {
        Fail bits $bits "must be a whole number from 1 to 13, two switch letters a bit"
    }
    set bits [tiles::pattern::Integer $bits]

    set leaf [Unit $raw $leafcmd idac dev w l]
    set switch [Unit $raw $leafcmd idac switch switch_w switch_l]
    if {[dict get $switch kind] ne [dict get $leaf kind]} {
        Fail switch [dict get $raw switch] "leaf is [dict get $switch kind], and the cells'\
            leaf [dict get $raw dev] is [dict get $leaf kind]"
    }
    set fingers [Count $raw fingers]
    set dummies [Count $raw dummies]

    set sizes [dict get $raw switch_fingers]
    if {[catch {llength $sizes} size] || $size != $bits} {
        Fail switch_fingers $sizes "must give one whole number for each of the $bits bits"
    }
    foreach count $sizes {
        if {![tiles::pattern::Whole $count]} {
            Fail switch_fingers $sizes "must be whole numbers of at least 1"
        }
    }
    set sizes [lmap count $sizes {tiles::pattern::Integer $count}]

    # cells and switches
    set counts [list $fingers]
    for {set k 0} {$k < $bits} {incr k} {
        lappend counts [expr {$fingers << $k}]
    }
    set pattern [Arrangement $raw pattern rows $counts "the cells"]
    Balanced pattern $pattern ""
    set switches [Arrangement $raw switch_pattern switch_rows \
        [concat {*}[lmap count $sizes {list $count $count}]] "the switches"]
    Balanced switch_pattern $switches ""
    if {[llength $switches] % 2} {
        set key [expr {[dict exists $raw switch_rows] ? "switch_rows" : "switch_pattern"}]
        Fail $key [dict get $raw $key] "must give an even number of rows, half below the cells and\
            half above"
    }

    lassign [Enclosure $raw $leaf] inside supply

    dict replace $raw bits $bits fingers $fingers switch_fingers $sizes dummies $dummies \
        pattern $pattern switch_pattern $switches inside $inside supply $supply
}

proc tiles::dict::Ring {raw} {
    set ring [dict get $raw ring]
    switch -- $ring {
        ptap {set supply VSS}
        ntap {set supply VDD}
        default {
            Fail ring $ring "must be ptap or ntap for prim ring"
        }
    }

    set box [dict get $raw box]
    if {[catch {llength $box} size] || $size != 2} {
        Fail box $box "must be two numbers, the inner width and height in um"
    }
    foreach value $box {
        if {![Decimal $value]} {
            Fail box $box "must be two numbers above 0, the inner width and height in um"
        }
        if {![OnGrid $value]} {
            Fail box $box "must lie on the 0.005 um grid"
        }
    }

    set complete $raw
    dict set complete supply [Supply $raw $supply]
    return $complete
}

# CAPACITOR ARRAY
# Weights are given as whole numbers, one a letter of the pattern (A the first), or as
# "binary N" for 1, 2, 4 and so on up to 2^(N-1). The pattern is given, or generated for the
# given number of rows.
proc tiles::dict::Caparray {raw leafcmd} {
    # leaf
    set leafname [dict get $raw dev]
    set leaf [Leaf $leafcmd $leafname]
    set kind [dict get $leaf kind]
    if {$kind ne "cap"} {
        Fail dev $leafname "leaf is of kind $kind, and a caparray needs cap"
    }
    foreach key {w l} {
        set value [dict get $raw $key]
        if {[Nanometres $key $value] != [Steps [dict get $leaf $key]] * 5} {
            Fail $key $value "must equal the unit [string toupper $key] of leaf $leafname\
                ([dict get $leaf $key] um)"
        }
    }

    # weights
    set given [dict get $raw weights]
    if {[catch {llength $given} size] || $size == 0} {
        Fail weights $given "must be whole numbers, or binary and a bit count"
    }
    if {[lindex $given 0] eq "binary"} {
        set bits [lindex $given 1]
        if {$size != 2 || ![tiles::pattern::Whole $bits] || [tiles::pattern::Integer $bits] < 2 ||
                [tiles::pattern::Integer $bits] > 8} {
            Fail weights $given "binary takes one bit count from 2 to 8"
        }
        set weights {}
        for {set k 0} {$k < [tiles::pattern::Integer $bits]} {incr k} {
            lappend weights [expr {1 << $k}]
        }
    } else {
        foreach weight $given {
            if {![tiles::pattern::Whole $weight]} {
                Fail weights $given "must be whole numbers of at least 1"
            }
        }
        set weights [lmap weight $given {tiles::pattern::Integer $weight}]
    }
    if {[llength $weights] < 2 || [llength $weights] > 26} {
        Fail weights $given "must give 2 to 26 weights, one a letter of the pattern"
    }
    set dummies [Count $raw dummies]

    # nets
    set top [dict get $raw top]
    if {![regexp {^[A-Z][A-Z0-9_]*$} $top]} {
        Fail top $top "must be a net name, a capital letter followed by capitals, digits or _"
    }
    set bottom [dict get $raw bottom]
    if {[catch {llength $bottom} size] || $size != [llength $weights]} {
        Fail bottom $bottom "must name one net for each of the [llength $weights] weights"
    }
    set supply [Supply $raw VSS]
    set seen [list $top $supply]
    foreach net $bottom {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $net]} {
            Fail bottom $bottom "net $net must be a capital letter followed by capitals, digits or _"
        }
        if {$net in $seen} {
            Fail bottom $bottom "net $net is used twice among top, bottom and supply"
        }
        lappend seen $net
    }
    if {$top eq $supply} {
        Fail top $top "must differ from the supply"
    }

    # pattern
    # An empty site is refused ahead of the letter counts, which it would upset too.
    if {[dict exists $raw pattern] && ![catch {tiles::pattern::rows [dict get $raw pattern]} rows] &&
            [string first . [join $rows ""]] >= 0} {
        Fail pattern [dict get $raw pattern] "an empty site would cut the top-plate strap of its row"
    }
    set pattern [Arrangement $raw pattern rows $weights weights]
    set centroid [Choice $raw centroid yes {yes no}]
    if {$centroid eq "yes"} {
        Centred pattern $pattern " (centroid no allows this)"
    }

    # ring
    set ring [dict get $raw ring]
    if {$ring ne "ptap"} {
        Fail ring $ring "must be ptap for prim caparray"
    }

    set complete $raw
    dict unset complete rows
    dict set complete weights $weights
    dict set complete pattern $pattern
    dict set complete dummies $dummies
    dict set complete centroid $centroid
    dict set complete supply $supply
    return $complete
}

# RULE HELPERS

proc tiles::dict::Leaf {leafcmd leafname {key dev}} {
    if {![regexp {^[A-Za-z0-9_]+$} $leafname]} {
        Fail $key $leafname "must be a leaf name of letters, digits and _"
    }
    try {
        set leaf [{*}$leafcmd $leafname]
    } trap {TILES LEAF MISSING} {} {
        Fail $key $leafname "names no leaf (there is no $leafname.mag)"
    } on error {message} {
        Fail $key $leafname "leaf cannot be read ($message)"
    }

    if {[catch {dict size $leaf}] || ![dict exists $leaf kind]} {
        Fail $key $leafname "leaf gives no kind"
    }
    if {[dict get $leaf kind] in {nmos pmos cap}} {
        if {![dict exists $leaf device]} {
            Fail $key $leafname "leaf gives no device"
        }
        foreach size {w l} {
            if {![dict exists $leaf $size] || ![Decimal [dict get $leaf $size]] ||
                    ![OnGrid [dict get $leaf $size]]} {
                Fail $key $leafname "leaf gives no usable $size"
            }
        }
    }
    return $leaf
}

# The MOS leaf named by key leafkey, with its unit W and L given by wkey and lkey.
proc tiles::dict::Unit {raw leafcmd prim leafkey wkey lkey} {
    variable minimum
    set leafname [dict get $raw $leafkey]
    set leaf [Leaf $leafcmd $leafname $leafkey]
    set kind [dict get $leaf kind]
    if {$kind ni {nmos pmos}} {
        Fail $leafkey $leafname "leaf is of kind $kind, and a $prim needs nmos or pmos"
    }
    set device [dict get $leaf device]
    if {![dict exists $minimum $device]} {
        Fail $leafkey $leafname "device $device of the leaf has no PDK minimum in the library"
    }

    foreach size {w l} key [list $wkey $lkey] {
        set value [dict get $raw $key]
        set nm [Nanometres $key $value]
        set least [dict get $minimum $device $size]
        if {$nm < $least} {
            Fail $key $value "below the PDK minimum [string toupper $size] of [Micrometres $least] um\
                for $device"
        }
        if {$nm != [Steps [dict get $leaf $size]] * 5} {
            Fail $key $value "must equal the unit [string toupper $size] of leaf $leafname\
                ([dict get $leaf $size] um)"
        }
    }
    dict set leaf name $leafname
    return $leaf
}

proc tiles::dict::Count {raw key} {
    set value [dict get $raw $key]
    if {![tiles::pattern::Whole $value]} {
        Fail $key $value "must be a whole number of at least 1"
    }
    tiles::pattern::Integer $value
}

# The letter counts of a pattern, every letter naming a device and every device present.
proc tiles::dict::Letters {key pattern devices {source nets}} {
    try {
        set counts [tiles::pattern::counts $pattern]
    } trap {TILES PATTERN} {message} {
        Fail $key $pattern $message
    }
    dict for {letter count} $counts {
        if {$letter ni $devices} {
            Fail $key $pattern "letter $letter names no device in $source"
        }
    }
    foreach letter $devices {
        if {![dict exists $counts $letter]} {
            Fail $key $pattern "device $letter of $source does not appear"
        }
    }
    return $counts
}

proc tiles::dict::Ratio {raw devices} {
    set ratio [dict get $raw ratio]
    if {[catch {llength $ratio} size] || $size != [llength $devices]} {
        Fail ratio $ratio "must give one whole number for each of the devices [join $devices {, }]"
    }
    foreach count $ratio {
        if {![tiles::pattern::Whole $count]} {
            Fail ratio $ratio "must be whole numbers of at least 1"
        }
    }
    lmap count $ratio {tiles::pattern::Integer $count}
}

proc tiles::dict::Centred {key pattern hint} {
    if {![tiles::pattern::centroid_true $pattern]} {
        lassign [tiles::pattern::worst $pattern] p q dx dy
        Fail $key $pattern "centroids of $p and $q must coincide, and they differ by $dx sites\
            in x and $dy in y$hint"
    }
}

# The pattern of an array, given under patternkey or made for the site counts of letters A
# onwards in the number of rows given under rowskey. The channels of an array differ in height,
# so rows equally far from the middle must hold the same count of every letter.
proc tiles::dict::Arrangement {raw patternkey rowskey counts source} {
    set given [lmap key [list $patternkey $rowskey] {expr {[dict exists $raw $key] ? $key : [continue]}}]
    if {![llength $given]} {
        Fail $patternkey (none) "$patternkey or $rowskey must be given"
    }
    if {[llength $given] == 2} {
        Fail $rowskey [dict get $raw $rowskey] "give either $patternkey or $rowskey, not both"
    }
    set letters {}
    foreach count $counts {
        lappend letters [tiles::pattern::Letter [llength $letters]]
    }

    if {$given eq $rowskey} {
        set rows [dict get $raw $rowskey]
        if {![tiles::pattern::Whole $rows]} {
            Fail $rowskey $rows "must be a whole number of at least 1"
        }
        try {
            return [tiles::pattern::generate $counts $rows]
        } trap {TILES PATTERN NONE} {message} {
            Fail $rowskey $rows "$message, so $patternkey must be given"
        }
    }

    set pattern [dict get $raw $patternkey]
    set found [Letters $patternkey $pattern $letters $source]
    foreach letter $letters count $counts {
        if {[dict get $found $letter] != $count} {
            Fail $patternkey $pattern "letter $letter must take [Sites $count], and the pattern\
                gives it [dict get $found $letter]"
        }
    }
    return [tiles::pattern::rows $pattern]
}

proc tiles::dict::Sites {count} {
    expr {$count == 1 ? "1 site" : "$count sites"}
}

proc tiles::dict::Balanced {key pattern hint} {
    Centred $key $pattern $hint
    set uneven [tiles::pattern::unmirrored $pattern]
    if {[llength $uneven]} {
        lassign $uneven letter low below high above
        Fail $key $pattern "rows $low and $high hold $below and $above of letter $letter, and rows\
            equally far from the middle must hold the same count of each letter$hint"
    }
}

proc tiles::dict::Nets {nets prim} {
    if {[catch {dict size $nets} size] || [llength $nets] != 2 * $size} {
        Fail nets $nets "must be a dict of device letters, each given once, and their terminals"
    }
    if {$size < 2} {
        Fail nets $nets "a $prim needs at least devices A and B"
    }
    if {$size > 26} {
        Fail nets $nets "at most 26 devices (A to Z) can be named"
    }

    set index 0
    set devices {}
    dict for {letter terminals} $nets {
        set expected [format %c [expr {65 + $index}]]
        if {$letter ne $expected} {
            Fail nets $nets "devices must be named A, B, C and so on in order, and device\
                [expr {$index + 1}] is $letter"
        }
        if {[catch {lsort [dict keys $terminals]} names] || $names ne {D G S} ||
                [llength $terminals] != 6} {
            Fail nets $nets "device $letter must give exactly the terminals D, G and S"
        }
        dict for {terminal net} $terminals {
            if {![regexp {^[A-Z][A-Z0-9_]*$} $net]} {
                Fail nets $nets "net $net on terminal $terminal of device $letter must be a capital\
                    letter followed by capitals, digits or _"
            }
        }
        lappend devices $letter
        incr index
    }
    return $devices
}

# The ring around a device of the leaf, and the supply that it and the dummies take.
proc tiles::dict::Enclosure {raw leaf} {
    set leafname [dict get $leaf name]
    set kind [dict get $leaf kind]
    set inside [Choice $raw inside no {yes no}]
    set ring [dict get $raw ring]
    switch -- $ring {
        ptap {
            if {$kind ne "nmos"} {
                Fail ring $ring "a ptap ring goes around nmos, and leaf $leafname is $kind"
            }
            set supply VSS
        }
        ntap {
            if {$kind ne "pmos"} {
                Fail ring $ring "an ntap ring goes around pmos, and leaf $leafname is $kind"
            }
            set supply VDD
        }
        none {
            if {$inside ne "yes"} {
                Fail ring $ring "allowed only with inside yes, where a ring one level up encloses the cell"
            }
            set supply [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
        }
        default {
            Fail ring $ring "must be ptap, ntap or none"
        }
    }
    list $inside [Supply $raw $supply]
}

proc tiles::dict::Choice {raw key default choices} {
    if {![dict exists $raw $key]} {
        return $default
    }
    set value [dict get $raw $key]
    if {$value ni $choices} {
        Fail $key $value "must be [join $choices { or }]"
    }
    return $value
}

proc tiles::dict::Supply {raw default} {
    if {![dict exists $raw supply]} {
        return $default
    }
    set supply [dict get $raw supply]
    if {![regexp {^[A-Z][A-Z0-9_]*$} $supply]} {
        Fail supply $supply "must be a net name, a capital letter followed by capitals, digits or _"
    }

    # The layout checks know a ring's supply by its name alone.
    if {![string match $default* $supply]} {
        Fail supply $supply "the supply of this ring must begin with $default"
    }
    return $supply
}

# Only plain decimals are taken, because Tcl would also read 0x1, 1e3 and Inf as numbers.
proc tiles::dict::Decimal {text} {
    expr {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $text] && [scan $text %f] > 0}
}

proc tiles::dict::OnGrid {value} {
    set steps [expr {[scan $value %f] * 200.0}]
    expr {abs($steps - round($steps)) < 1e-6}
}

proc tiles::dict::Steps {value} {
    expr {round([scan $value %f] * 200.0)}
}

proc tiles::dict::Nanometres {key value} {
    if {![Decimal $value]} {
        Fail $key $value "must be a number in um above 0"
    }
    if {![OnGrid $value]} {
        Fail $key $value "must lie on the 0.005 um grid"
    }
    expr {5 * [Steps $value]}
}

proc tiles::dict::Micrometres {nm} {
    regsub {\.?0+$} [format %.3f [expr {$nm / 1000.0}]] ""
}

# QUERIES

proc tiles::dict::devices {complete} {
    if {![dict exists $complete nets]} {
        return {}
    }
    dict keys [dict get $complete nets]
}

proc tiles::dict::rail {complete} {
    dict get $complete supply
}
