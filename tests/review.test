# make review's judgement of its decks, on scratch copies that hold small decks of ideal elements.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks extfile.tcl]
set scratch [file join $root build test review]

# HELPERS
# A copy of the Makefile with the given decks in design/review, beside the circuit files that the
# target copies. Each deck holds a divider and prints the lines given, then quits as given.
proc project {case decks} {
    global root scratch
    set dir [file join $scratch $case]
    file delete -force $dir
    file mkdir [file join $dir design review]
    file copy [file join $root Makefile] [file join $root spice] $dir
    foreach name {stack_headroom.cir arrays.cir hsa.spiceinit} {
        file copy [file join $root design review $name] [file join $dir design review]
    }
    foreach {name lines ending} $decks {
        set text [list "$name: written by tests/review.test" "V1 A 0 1" "R1 A 0 1k" ".control" "op"]
        foreach line $lines {
            lappend text "echo \"$line\""
        }
        lappend text {*}$ending ".endc" ".end"
        set channel [open [file join $dir design review $name.sp] w]
        puts $channel [join $text \n]
        close $channel
    }
    return $dir
}

# Exit status, standard output and the first line of standard error of make review
proc review {dir} {
    set errors [file join $dir make.err]
    if {[catch {exec make --no-print-directory -C $dir review 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "make did not run: $output"
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [string trim $output] [lindex [split [extfile::slurp $errors] \n] 0]
}

# CASES
test review-1.0 {a deck that stops before its last figure fails and names its output} -body {
    review [project short {stack_short {"tail_slack_mv_75 = 1"} {}}]
} -result {2 {} {review stack_short: ngspice stopped before the last figure, see build/review/stack_short.out}}

test review-1.1 {a deck that prints its last figure and then ends ngspice with an error fails} -body {
    review [project error {stack_error {"tail_slack_mv_85 = 1"} {{quit 1}}}]
} -result {2 {} {review stack_error: ngspice stopped before the last figure, see build/review/stack_error.out}}

test review-1.2 {a deck without a last figure in the Makefile fails before any deck runs} -body {
    set dir [project unnamed {stack_ok {"tail_slack_mv_85 = 1"} {} extra_tt {"figure = 1"} {}}]
    concat [review $dir] [file exists [file join $dir build review]]
} -result {2 {} {review extra_tt: the Makefile names no last figure for this deck} 0}

# The copy holds no layouts, so make stops at the extraction after the stack decks have passed.
test review-1.3 {a stack deck that prints its last figure passes and shows its table lines} -body {
    review [project ok {stack_ok {"tail_avail_mv_85 = 2" "vdsat_tail_mv_85 = 3" "tail_slack_mv_85 = 1"} {}}]
} -result [list 2 "review stack_ok\ntail_avail_mv_85 = 2\ntail_slack_mv_85 = 1" \
    {review: signoff extract stopped, see build/review/extract.out}]

cleanupTests
