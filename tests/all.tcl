# Runs every test file and the bench selftests, each in its own process, and totals them.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set passed 0
set failed 0
set broken {}
set misses {}
set files [lsort [glob -directory $here *.test]]

proc summary {output} {
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        return [list $total $pass $skip $fail]
    }
    return {}
}

# A listed miss is a test under the constraint knownMiss. The first pass skips it; the second
# runs only those tests. A listed miss that fails is printed and does not fail the run; one that
# passes must leave the list, so it fails the run.
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set counts [summary $output]
    if {$counts eq ""} {
        lappend broken "$name: no summary line (status $status)"
        continue
    }
    lassign $counts total pass skip fail
    incr passed $pass
    incr failed $fail

    set status [catch {exec [info nameofexecutable] $file -constraints knownMiss -limitconstraints 1 2>@1} output]
    set counts [summary $output]
    if {$counts eq ""} {
        lappend broken "$name: no summary line in the listed-miss pass (status $status)"
        continue
    }
    lassign $counts miss_total miss_pass miss_skip miss_fail
    set listed [expr {$miss_total - $miss_skip}]
    if {$skip != $listed} {
        lappend broken "$name: $skip skipped, but $listed are listed misses"
    }
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {lappend misses "$name: $test"}
    }
    if {$miss_pass > 0} {
        lappend broken "$name: $miss_pass listed miss(es) now pass; take them off the list"
    }
}

# BENCH SELFTESTS
foreach selftest [lsort [glob -directory [file join $root benches selftest] *.tcl]] {
    if {[file tail $selftest] eq "common.tcl"} continue
    set name benches/selftest/[file tail $selftest]
    set status [catch {exec [info nameofexecutable] $selftest 2>@1} output]
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> pass fail]} {
        incr passed $pass
        incr failed $fail
        if {$status != 0 && $fail == 0} {
            lappend broken "$name: exit status $status with no failed case"
        }
    } else {
        lappend broken "$name: no summary line (status $status)"
    }
}

foreach line $misses {
    puts "listed miss: $line"
}

# A file that did not report, or a test skipped without being a listed miss, is a failure.
foreach line $broken {
    puts "broken: $line"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
