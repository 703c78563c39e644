# make fuzz: its arguments, and one short draw from a fixed seed through the checks, drc and lvs.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fuzz {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root checks fuzz.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

test fuzz-args-none "no arguments fail" -body {
    fuzz
} -result {1 {fuzz: fail: usage: tclsh checks/fuzz.tcl SEED COUNT}}

test fuzz-args-zero "COUNT 0 fails" -body {
    fuzz 1 0
} -result {1 {fuzz: fail: COUNT=0 must be a whole number of at least 1}}

test fuzz-args-text "a SEED that is no number fails" -body {
    fuzz nokit 2
} -result {1 {fuzz: fail: SEED=nokit must be a whole number of at least 1}}

test fuzz-no-kit "without PDK_ROOT it fails" -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set result [fuzz 1 2]
    set env(PDK_ROOT) $saved
    set result
} -result {1 {fuzz: fail: PDK_ROOT is not set}}

# Seed 3 draws a ring and ccpairs of both kinds, one with its sources on the rail.
test fuzz-seed-3 "seed 3, four dicts, runs to its summary" -body {
    fuzz 3 4
} -result {0 {fuzz: seed 3, 4 dicts: 4 built, 4 passed make check, 4 passed drc and lvs, 4 survived}}

cleanupTests
