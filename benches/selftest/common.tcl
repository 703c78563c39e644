# Shared by the bench selftests: each script builds decks from a bench and stand-in subcircuits of
# known answer, runs them in build/selftest and ends with the line "N passed, M failed".
set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build selftest]

# SIMULATION
# The wrapper stands where signoff puts its header and cells, ahead of the bench less its title.
# subckts holds the text of every cell that the deck instantiates, in order.
proc simulate {bench name subckts {params {}}} {
    global root work
    set path [file join $root benches $bench.sp]
    if {![file readable $path]} {
        return [list none "" "cannot read $path"]
    }
    set channel [open $path]
    set body [split [read $channel] \n]
    close $channel

    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "* selftest $name\n.param vdd=1.4"
    foreach {param value} $params {
        puts $channel ".param $param=$value"
    }
    foreach text $subckts {
        puts $channel $text
    }
    puts $channel [join [lrange $body 1 end] \n]
    close $channel

    set log [file join $work $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list none "" "ngspice did not run: $message"]
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [list $status $text ""]
}

# Figures by cell in the order printed, after lines "BENCH: CELL". Those ahead of the first
# cell's label go under "run".
proc figures {bench text} {
    set found [dict create run {}]
    set order {}
    set cell run
    foreach line [split $text \n] {
        if {[regexp "^${bench}: (\\S+)\\s*$" $line -> cell]} {
            lappend order $cell
            dict set found $cell {}
        } elseif {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set values [dict get $found $cell]
            dict lappend values $name $value
            dict set found $cell $values
        }
    }
    return [list $order $found]
}

proc first_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|too (many|few) parameters)} $line]} {
            return [string trim $line]
        }
    }
    return "no error line"
}

# One number under a name, or an error.
proc one {values name where} {
    if {![dict exists $values $name]} {
        error "no line '$name = number' for $where"
    }
    set list [dict get $values $name]
    if {[llength $list] != 1 || ![string is double -strict [lindex $list 0]]} {
        error "$name of $where was printed as '[join $list {, }]', not one number"
    }
    return [lindex $list 0]
}

# A case that must fail: a non-zero exit with the given piece of text, and none of the judged
# figures printed. Returns "" for a pass, else the reason.
proc judge_failure {bench piece judged status text} {
    if {$status == 0} {
        return "ngspice exited with 0"
    }
    if {[string first $piece $text] < 0} {
        return "exited with $status without '$piece': [first_error $text]"
    }
    lassign [figures $bench $text] order found
    dict for {cell values} $found {
        foreach name $judged {
            if {[dict exists $values $name]} {
                return "exited with $status but printed $name = [dict get $values $name]"
            }
        }
    }
    return ""
}

# The wanted figures of each cell: its clean ones, with those that the case gives for it.
proc wanted_by_cell {cells clean expected} {
    set wanted {}
    foreach cell $cells {
        set want [dict get $clean $cell]
        if {[lindex $expected 0] ne "fails" && [dict exists $expected $cell]} {
            set want [dict merge $want [dict get $expected $cell]]
        }
        dict set wanted $cell $want
    }
    return $wanted
}

# A run that must give figures: every cell printed in order, and each figure within its tolerance
# of the wanted one. wanted and printed map each cell to a dict of keys, the first to the wanted
# values and the second to the printed names, and a key with no wanted value is not judged. A case
# that must fail is {fails PIECE}, judged by judge_failure on the figures named in judged. Figures
# ahead of the first cell fail, unless the caller takes every figure through foundvar and judges
# them itself. Returns "" for a pass, else the reason.
proc judge_figures {bench cells wanted printed tolerances judged expected status text problem
        {foundvar ""}} {
    if {$problem ne ""} {
        return $problem
    }
    if {[lindex $expected 0] eq "fails"} {
        return [judge_failure $bench [lindex $expected 1] $judged $status $text]
    }
    if {$status != 0} {
        return "ngspice exited with $status: [first_error $text]"
    }
    lassign [figures $bench $text] order found
    if {$order ne $cells} {
        return "cells printed as '$order', expected '$cells'"
    }
    if {[catch {
        foreach cell $cells {
            set want [dict get $wanted $cell]
            dict for {key name} [dict get $printed $cell] {
                if {![dict exists $want $key]} continue
                set got [one [dict get $found $cell] $name $cell]
                set tolerance [dict get $tolerances $key]
                if {abs($got - [dict get $want $key]) > $tolerance} {
                    error "$key of $cell reads $got, expected [dict get $want $key] within $tolerance"
                }
            }
        }
        if {$foundvar ne ""} {
            upvar 1 $foundvar outer
            set outer $found
        } elseif {[dict size [dict get $found run]] > 0} {
            error "figures ahead of the first cell: [dict keys [dict get $found run]]"
        }
    } why]} {
        return $why
    }
    return ""
}

# RUN
# ngspice starts with the settings that signoff gives it, one thread included.
proc start {} {
    global work env
    file mkdir $work
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel
    set env(SPICE_USERINIT_DIR) $work
    cd $work
    set ::passed 0
    set ::failed 0
}

proc tally {bench name why} {
    if {$why eq ""} {
        puts "ok $bench $name"
        incr ::passed
    } else {
        puts "FAIL $bench $name: $why"
        incr ::failed
    }
}

proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
