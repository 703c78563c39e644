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

    if {$prim eq "ring"} {
        return [Ring $raw]
    }
    if {$prim eq "caparray"} {
        return [Caparray $raw $leafcmd]
    }
    return [Ccpair $raw $leafcmd]
}

proc tiles::dict::Ccpair {raw leafcmd} {
    variable minimum

    # leaf
    set leafname [dict get $raw dev]
    set leaf [Leaf $leafcmd $leafname]
    set kind [dict get $leaf kind]
    if {$kind ni {nmos pmos}} {
        Fail dev $leafname "leaf is of kind $kind, and a ccpair needs nmos or pmos"
    }
    set device [dict get $leaf device]
    if {![dict exists $minimum $device]} {
        Fail dev $leafname "device $device of the leaf has no PDK minimum in the library"
    }

    # unit size
    foreach key {w l} {
        set value [dict get $raw $key]
        set nm [Nanometres $key $value]
        set least [dict get $minimum $device $key]
        if {$nm < $least} {
            Fail $key $value "below the PDK minimum [string toupper $key] of [Micrometres $least] um\
                for $device"
        }
        if {$nm != [Steps [dict get $leaf $key]] * 5} {
            Fail $key $value "must equal the unit [string toupper $key] of leaf $leafname\
                ([dict get $leaf $key] um)"
        }
    }

    # counts
    set fingers [dict get $raw fingers]
    if {![tiles::pattern::Whole $fingers]} {
        Fail fingers $fingers "must be a whole number of at least 1"
    }
    set fingers [tiles::pattern::Integer $fingers]
    set dummies [dict get $raw dummies]
    if {![tiles::pattern::Whole $dummies]} {
        Fail dummies $dummies "must be a whole number of at least 1"
    }
    set dummies [tiles::pattern::Integer $dummies]

    set nets [dict get $raw nets]
    set devices [Nets $nets]

    # pattern
    set pattern [dict get $raw pattern]
    try {
        set counts [tiles::pattern::counts $pattern]
    } trap {TILES PATTERN} {message} {
        Fail pattern $pattern $message
    }
    dict for {letter count} $counts {
        if {$letter ni $devices} {
            Fail pattern $pattern "letter $letter names no device in nets"
        }
    }
    foreach letter $devices {
        if {![dict exists $counts $letter]} {
            Fail pattern $pattern "device $letter of nets does not appear"
        }
    }

    if {[llength $devices] != 2} {
        Fail nets $nets "a ccpair has exactly the devices A and B, which are wired as mirror images"
    }

    # ratio
    set ratio [dict get $raw ratio]
    if {[catch {llength $ratio} size] || $size != [llength $devices]} {
        Fail ratio $ratio "must give one whole number for each of the devices [join $devices {, }]"
    }
    foreach count $ratio {
        if {![tiles::pattern::Whole $count]} {
            Fail ratio $ratio "must be whole numbers of at least 1"
        }
    }
    set ratio [lmap count $ratio {tiles::pattern::Integer $count}]
    foreach letter $devices count $ratio {
        set sites [expr {$count * $fingers}]
        if {[dict get $counts $letter] != $sites} {
            Fail ratio $ratio "device $letter needs ratio $count times $fingers fingers = $sites sites,\
                and the pattern holds [dict get $counts $letter]"
        }
    }

    # centroid
    set centroid [Choice $raw centroid yes {yes no}]
    if {$centroid eq "yes" && ![tiles::pattern::centroid_true $pattern]} {
        lassign [tiles::pattern::worst $pattern] p q dx dy
        Fail pattern $pattern "centroids of $p and $q must coincide, and they differ by $dx sites\
            in x and $dy in y (centroid no allows this)"
    }

    # ring and supply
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
    set supply [Supply $raw $supply]

    set complete $raw
    dict set complete fingers $fingers
    dict set complete dummies $dummies
    dict set complete ratio $ratio
    dict set complete centroid $centroid
    dict set complete inside $inside
    dict set complete supply $supply
    return $complete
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
    foreach key {device w l} {
        if {![dict exists $leaf $key] || ($key ne "device" && (![Decimal [dict get $leaf $key]] ||
                ![OnGrid [dict get $leaf $key]]))} {
            Fail dev $leafname "leaf gives no usable $key"
        }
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
    set dummies [dict get $raw dummies]
    if {![tiles::pattern::Whole $dummies]} {
        Fail dummies $dummies "must be a whole number of at least 1"
    }
    set dummies [tiles::pattern::Integer $dummies]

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
    set letters {}
    foreach weight $weights {
        lappend letters [tiles::pattern::Letter [llength $letters]]
    }
    if {[dict exists $raw pattern] == [dict exists $raw rows]} {
        set value [expr {[dict exists $raw rows] ? [dict get $raw rows] : "(none)"}]
        Fail rows $value "give either a pattern or the rows of a generated one"
    }
    if {[dict exists $raw rows]} {
        set rows [dict get $raw rows]
        if {![tiles::pattern::Whole $rows]} {
            Fail rows $rows "must be a whole number of at least 1"
        }
        try {
            set pattern [tiles::pattern::generate $weights $rows]
        } trap {TILES PATTERN NONE} {message} {
            Fail rows $rows $message
        }
    } else {
        set pattern [dict get $raw pattern]
        try {
            set counts [tiles::pattern::counts $pattern]
        } trap {TILES PATTERN} {message} {
            Fail pattern $pattern $message
        }
        if {[string first . [join $pattern ""]] >= 0} {
            Fail pattern $pattern "an empty site would cut the top-plate strap of its row"
        }
        dict for {letter count} $counts {
            if {$letter ni $letters} {
                Fail pattern $pattern "letter $letter names no weight"
            }
        }
        foreach letter $letters weight $weights {
            set count [expr {[dict exists $counts $letter] ? [dict get $counts $letter] : 0}]
            if {$count != $weight} {
                Fail pattern $pattern "letter $letter holds $count units, and its weight is $weight"
            }
        }
    }
    set centroid [Choice $raw centroid yes {yes no}]
    if {$centroid eq "yes" && ![tiles::pattern::centroid_true $pattern]} {
        lassign [tiles::pattern::worst $pattern] p q dx dy
        Fail pattern $pattern "centroids of $p and $q must coincide, and they differ by $dx sites\
            in x and $dy in y (centroid no allows this)"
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

proc tiles::dict::Leaf {leafcmd leafname} {
    if {![regexp {^[A-Za-z0-9_]+$} $leafname]} {
        Fail dev $leafname "must be a leaf name of letters, digits and _"
    }
    try {
        set leaf [{*}$leafcmd $leafname]
    } trap {TILES LEAF MISSING} {} {
        Fail dev $leafname "names no leaf (there is no $leafname.mag)"
    } on error {message} {
        Fail dev $leafname "leaf cannot be read ($message)"
    }

    if {[catch {dict size $leaf}] || ![dict exists $leaf kind]} {
        Fail dev $leafname "leaf gives no kind"
    }
    if {[dict get $leaf kind] in {nmos pmos}} {
        if {![dict exists $leaf device]} {
            Fail dev $leafname "leaf gives no device"
        }
        foreach key {w l} {
            if {![dict exists $leaf $key] || ![Decimal [dict get $leaf $key]] ||
                    ![OnGrid [dict get $leaf $key]]} {
                Fail dev $leafname "leaf gives no usable $key"
            }
        }
    }
    return $leaf
}

proc tiles::dict::Nets {nets} {
    if {[catch {dict size $nets} size] || [llength $nets] != 2 * $size} {
        Fail nets $nets "must be a dict of device letters, each given once, and their terminals"
    }
    if {$size < 2} {
        Fail nets $nets "a ccpair needs at least devices A and B"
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
