namespace eval dacfingers {}

# The element lines of one subcircuit of a netlist.
proc dacfingers::body {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "$path: no subcircuit $cell"
}

# Reference and cell fingers of a current DAC, intended or extracted. A cell finger has its gate
# on G, one diffusion on S and the other on its cell net, and the net takes its bit from the on
# switch (gate Bk) that meets it. Cell nets are never known by name, because an extraction may
# name them after Magic's nodes or after labels. Pieces of a net (NET__*) count as NET. Returns
# "reference" and each bit mapped to fingers {name model drain source sign}, with sign -1 for a
# finger written source first.
proc dacfingers::find {path cell} {
    set devices {}
    foreach line [dacfingers::body $path $cell] {
        if {[regexp -nocase {^x} $line]} {
            lassign $line name first gate second body model
            if {![string match sky130_fd_pr__* $model]} {
                error "$path: $name has no kit model after four nodes: $line"
            }
            lappend devices [list $name $model $first $gate $second]
        }
    }

    # FINGERS ON G AND S, AND ON SWITCHES
    set found [dict create reference {}]
    set cells {}
    set switched {}
    set bits {}
    foreach device $devices {
        lassign $device name model first gate second
        set nets [lmap node [list $first $gate $second] {regsub {__.*$} $node {}}]
        lassign $nets one control other
        if {[regexp -nocase {^B([0-9]+)$} $control -> bit]} {
            set bit [scan $bit %d]
            dict set bits $bit 1
            foreach net [list $one $other] {
                dict set switched $net $bit 1
            }
            continue
        }
        if {![string equal -nocase $control G]} continue
        if {[string equal -nocase $other S]} {
            set drain $one
            set finger [list $name $model $first $second 1]
        } elseif {[string equal -nocase $one S]} {
            set drain $other
            set finger [list $name $model $second $first -1]
        } else {
            continue
        }
        if {[string equal -nocase $drain G]} {
            dict lappend found reference $finger
        } elseif {![string equal -nocase $drain S]} {
            dict lappend cells $drain $finger
        }
    }
    if {[llength [dict get $found reference]] == 0} {
        error "$path: no reference finger (drain and gate on G, source on S)"
    }

    # BITS OF THE CELL NETS
    dict for {net list} $cells {
        if {![dict exists $switched $net]} {
            error "$path: cell net $net meets no on switch"
        }
        set owners [lsort -integer [dict keys [dict get $switched $net]]]
        if {[llength $owners] != 1} {
            error "$path: cell net $net meets the on switches of bits [join $owners { and }]"
        }
        dict lappend found [lindex $owners 0] {*}$list
    }
    set count [dict size $bits]
    if {$count == 0} {
        error "$path: no on switch (gate B0 and onwards)"
    }
    set named [lsort -integer [dict keys $bits]]
    if {[lindex $named end] != $count - 1} {
        error "$path: the on switches name bits [join $named {, }], not 0 to [expr {$count - 1}]"
    }
    for {set bit 0} {$bit < $count} {incr bit} {
        set have [expr {[dict exists $found $bit] ? [llength [dict get $found $bit]] : 0}]
        set want [expr {$bit == 0 ? $have : (1 << $bit)*[llength [dict get $found 0]]}]
        if {$have == 0 || $have != $want} {
            error "$path: bit $bit has $have cell fingers, not $want"
        }
    }
    set ordered [dict create reference [dict get $found reference]]
    for {set bit 0} {$bit < $count} {incr bit} {
        dict set ordered $bit [dict get $found $bit]
    }
    return $ordered
}

# Every piece of net S of an extracted netlist but the pin node itself.
proc dacfingers::source_pieces {path cell} {
    set pieces {}
    foreach line [dacfingers::body $path $cell] {
        if {[regexp -nocase {^([rcx])} $line -> kind]} {
            set count [expr {[string equal -nocase $kind x] ? 4 : 2}]
            foreach node [lrange $line 1 $count] {
                if {[regexp -nocase {^S__} $node]} {
                    dict set pieces $node 1
                }
            }
        }
    }
    if {[dict size $pieces] == 0} {
        error "$path: net S of $cell comes in no pieces"
    }
    return [dict keys $pieces]
}

# INCLUDE FOR THE REVIEW DECK
# Written as a control block that runs after the deck's op: the mean source voltage of the
# reference's fingers and of each bit's cell fingers, and the list of S's pieces.
proc dacfingers::include {path cell instance} {
    set found [dacfingers::find $path $cell]
    set lines [list "* written by design/review/dac_fingers.tcl from $path" ".control"]
    dict for {group fingers} $found {
        set name [expr {$group eq "reference" ? "vs_reference" : "vs_bit$group"}]
        set nodes [lmap finger $fingers {
            format "v(%s.%s)" $instance [string tolower [lindex $finger 3]]
        }]
        set terms [lrange $nodes 0 5]
        lappend lines "let $name = [join $terms { + }]"
        for {set first 6} {$first < [llength $nodes]} {incr first 6} {
            lappend lines "let $name = $name + [join [lrange $nodes $first [expr {$first + 5}]] { + }]"
        }
        lappend lines "let $name = $name/[llength $nodes]"
    }
    set pieces [lmap node [dacfingers::source_pieces $path $cell] {
        format "%s.%s" $instance [string tolower $node]
    }]
    lappend lines "set source_pieces = ( )"
    for {set first 0} {$first < [llength $pieces]} {incr first 6} {
        lappend lines "set source_pieces = ( \$source_pieces [join [lrange $pieces $first [expr {$first + 5}]]] )"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh design/review/dac_fingers.tcl NETLIST CELL INSTANCE"
        exit 2
    }
    if {[catch {puts [dacfingers::include {*}$argv]} message]} {
        puts stderr "dac_fingers: $message"
        exit 1
    }
}
