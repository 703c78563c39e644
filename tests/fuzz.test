package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test fuzz]
set standin [file join $root tests cases fuzz]

# HELPERS
# Each run but the argument checks takes a copy of the library and its checks, so that it leaves
# build/fuzz and build/signoff of the worktree alone.
proc project {case {patch ""}} {
    global root scratch
    set dir [file join $scratch $case]
    file delete -force $dir
    file mkdir $dir
    foreach folder {checks tiles leaf} {
        file copy [file join $root $folder] $dir
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $dir -i [file join $root tests faults $patch.patch]
    }
    return $dir
}

# Runs the fuzz of a project folder with the environment changed by a dict of names and values,
# where an empty value unsets the name. Returns the exit status and the lines that begin "fuzz:".
proc fuzz_in {dir changes args} {
    global env
    set saved {}
    dict for {name value} $changes {
        dict set saved $name [expr {[info exists env($name)] ? [list $env($name)] : {}}]
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set status [catch {exec [info nameofexecutable] [file join $dir checks fuzz.tcl] {*}$args 2>@1} output]
    dict for {name value} $saved {
        if {[llength $value]} {
            set env($name) [lindex $value 0]
        } else {
            unset -nocomplain env($name)
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lsearch -all -inline [split $output \n] "fuzz: *"]
}

proc fuzz {args} {
    lassign [fuzz_in $::root {} {*}$args] status lines
    list $status [lindex $lines end]
}

# A PATH that holds only the named tools, as links to the ones found now.
proc only {case args} {
    set bin [file join $::scratch $case-bin]
    file delete -force $bin
    file mkdir $bin
    foreach tool $args {
        file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
    }
    return $bin
}

proc standin {mode} {
    dict create PATH "$::standin:$::env(PATH)" STANDIN_REPORT $mode
}

# ARGUMENTS AND TOOLS
test fuzz-args-none "no arguments fail" -body {
    fuzz
} -result {1 {fuzz: fail: usage: tclsh checks/fuzz.tcl SEED COUNT}}

test fuzz-args-zero "COUNT 0 fails" -body {
    fuzz 1 0
} -result {1 {fuzz: fail: COUNT=0 must be a whole number of at least 1}}

test fuzz-args-text "a SEED that is no number fails" -body {
    fuzz nokit 2
} -result {1 {fuzz: fail: SEED=nokit must be a whole number of at least 1}}

test fuzz-args-seed-zero "SEED 0 fails" -body {
    fuzz 0 1
} -result {1 {fuzz: fail: SEED=0 must be a whole number of at least 1}}

test fuzz-no-kit "without PDK_ROOT it fails" -body {
    lassign [fuzz_in [project nokit] {PDK_ROOT ""} 1 2] status lines
    list $status [lindex $lines end]
} -result {1 {fuzz: fail: PDK_ROOT is not set}}

test fuzz-no-magic "without magic on PATH it fails" -body {
    lassign [fuzz_in [project nomagic] [list PATH [only nomagic signoff]] 1 2] status lines
    list $status [lindex $lines end]
} -result {1 {fuzz: fail: magic is not on PATH}}

test fuzz-no-signoff "without signoff on PATH it fails" -body {
    lassign [fuzz_in [project nosignoff] [list PATH [only nosignoff magic]] 1 2] status lines
    list $status [lindex $lines end]
} -result {1 {fuzz: fail: signoff is not on PATH}}

# A SHORT DRAW
# Seed 549 draws a ccpair with one device's drain on its source, which the rules refuse, and then
# a mirror, a capacitor array and a DAC, which pass the check, drc and lvs.
test fuzz-seed-short "a short draw runs through the check, drc and lvs to its summary" -body {
    fuzz_in [project short] {} 549 4
} -result [list 0 [list \
    "fuzz: seed 549, 4 dicts, run folder build/fuzz" \
    "fuzz: ccpair: 1 drawn, 1 refused, 0 built, 0 not built, make check 0 passed 0 failed, drc 0 passed 0 failed, lvs 0 passed 0 failed" \
    "fuzz: mirror: 1 drawn, 0 refused, 1 built, 0 not built, make check 1 passed 0 failed, drc 1 passed 0 failed, lvs 1 passed 0 failed" \
    "fuzz: idac: 1 drawn, 0 refused, 1 built, 0 not built, make check 1 passed 0 failed, drc 1 passed 0 failed, lvs 1 passed 0 failed" \
    "fuzz: caparray: 1 drawn, 0 refused, 1 built, 0 not built, make check 1 passed 0 failed, drc 1 passed 0 failed, lvs 1 passed 0 failed" \
    "fuzz: ring: 0 drawn, 0 refused, 0 built, 0 not built, make check 0 passed 0 failed, drc 0 passed 0 failed, lvs 0 passed 0 failed" \
    "fuzz: all: 4 drawn, 1 refused, 3 built, 0 not built, make check 3 passed 0 failed, drc 3 passed 0 failed, lvs 3 passed 0 failed" \
    "fuzz: seed 549, 4 dicts: 1 refused, 3 built, 0 survivors"]]

test fuzz-seed-short-refusal "the refused pair's line is kept in the run folder" -body {
    set channel [open [file join $scratch short build fuzz refused.txt] r]
    set text [read $channel]
    close $channel
    set text
} -result "fuzz549_1 (ccpair, drain_source): key nets, value {A {D X5 G IN3 S X5} B {D N2 G N4 S X5}}: device A has its drain and source on one net X5, and the layout checks take such a device for a dummy\n"

# STAGES THAT FAIL
# Seed 7 draws one bare ring first, and seed 2 one ccpair that the rules accept.
test fuzz-report-none "signoff that writes no report fails the run" -body {
    fuzz_in [project none] [standin none] 7 1
} -result {1 {{fuzz: fail: signoff wrote no report for build/fuzz/fuzz_1.toml, see build/fuzz/fuzz_1.out}}}

test fuzz-report-garbled "a report that is no JSON fails the run" -body {
    fuzz_in [project garbled] [standin garbled] 7 1
} -result {1 {{fuzz: fail: the signoff report of build/fuzz/fuzz_1.toml cannot be read (build/fuzz/fuzz_1.json)}}}

test fuzz-report-no-lvs "a report without lvs items fails the run" -body {
    fuzz_in [project nolvs] [standin no_lvs] 7 1
} -result {1 {{fuzz: fail: the signoff report of build/fuzz/fuzz_1.toml has no lvs items}}}

test fuzz-report-error "an item that signoff could not judge fails the run after the summary" -body {
    lassign [fuzz_in [project error] [standin error] 7 1] status lines
    list $status [lrange $lines end-2 end]
} -result {1 {{fuzz: could not run: fuzz7_1 drc: error fuzz7_1: the deck did not finish} {fuzz: seed 7, 1 dict: 0 refused, 1 built, 0 survivors} {fuzz: fail: 1 step could not run}}}

test fuzz-report-missing "a built cell without a drc item fails the run" -body {
    lassign [fuzz_in [project missing] [standin missing] 7 1] status lines
    list $status [lrange $lines end-2 end]
} -result {1 {{fuzz: could not run: fuzz7_1 drc: the signoff report has no item for it} {fuzz: seed 7, 1 dict: 0 refused, 1 built, 0 survivors} {fuzz: fail: 1 step could not run}}}

test fuzz-check-unrun "a check that cannot judge a cell fails the run after the summary" -body {
    set changes [dict replace [standin pass] PYTHON_EXE nokit-python3]
    lassign [fuzz_in [project unrun] $changes 7 1] status lines
    list $status [lrange $lines end-2 end]
} -result {1 {{fuzz: could not run: fuzz7_1 make check: check fuzz7_1: fail: nokit-python3 is not on PATH} {fuzz: seed 7, 1 dict: 0 refused, 1 built, 0 survivors} {fuzz: fail: 1 step could not run}}}

test fuzz-drc-lvs-fail "a cell that fails drc and lvs is a survivor, and the run passes" -body {
    lassign [fuzz_in [project fail] [standin fail] 2 1] status lines
    list $status [lrange $lines end-2 end]
} -result {0 {{fuzz: survivor fuzz2_1 (ccpair, plain), drc: fuzz2_1: KLayout: 1 of 'm1.2 : min. m1 spacing : 0.14um' at (1.0, 2.0)} {fuzz: survivor fuzz2_1 (ccpair, plain), lvs: fuzz2_1: netgen: 2 devices differ} {fuzz: seed 2, 1 dict: 0 refused, 1 built, 1 survivor}}}

# The planted fault no_end_dummy drops the dummy at the right end of every row.
test fuzz-check-fail "a cell that fails make check is a survivor" -body {
    lassign [fuzz_in [project check no_end_dummy] [standin pass] 2 1] status lines
    list $status [lindex $lines 1] [lindex $lines end-1] [lindex $lines end]
} -match glob -result {0 {fuzz: ccpair: 1 drawn, 0 refused, 1 built, 0 not built, make check 0 passed 1 failed, drc 1 passed 0 failed, lvs 1 passed 0 failed} {fuzz: survivor fuzz2_1 (ccpair, plain), make check: check fuzz2_1: dummies: the row at y * um ends with an active device*} {fuzz: seed 2, 1 dict: 0 refused, 1 built, 1 survivor}}

# The planted fault dict_no_dummy_rule lets through the pair of seed 549 whose device A has its
# drain on its source, which the check then counts as a dummy.
test fuzz-accepted-refusal "a dict drawn to be refused and accepted is named, and fails the check" -body {
    lassign [fuzz_in [project accepted dict_no_dummy_rule] [standin pass] 549 1] status lines
    list $status [lrange $lines end-2 end]
} -match glob -result {0 {{fuzz: survivor fuzz549_1 (ccpair, drain_source), make check: check fuzz549_1: centroid: * no matched group to compare} {fuzz: accepted though drawn to be refused: fuzz549_1 (ccpair, drain_source)} {fuzz: seed 549, 1 dict: 0 refused, 1 built, 1 survivor}}}

# Without the side pieces of the rings the dict is accepted and its ring cannot be drawn.
test fuzz-build-fail "an accepted dict that is not built is a survivor" -body {
    set dir [project build]
    file delete [file join $dir leaf ring_p_side.mag] [file join $dir leaf ring_n_side.mag]
    lassign [fuzz_in $dir [standin pass] 7 1] status lines
    list $status [lrange $lines end-1 end]
} -match glob -result {0 {{fuzz: survivor fuzz7_1 (ring, bare), build: cells/fuzz7_1.tcl: layout: *} {fuzz: seed 7, 1 dict: 0 refused, 0 built, 1 survivor}}}

# The planted fault ring_untied removes the tie of the ring to its port, which the ring check and
# the stand-in for lvs both see.
test fuzz-wirecell-fail "a bare ring that fails the lvs stand-in is a survivor" -body {
    lassign [fuzz_in [project wirecell ring_untied] [standin pass] 7 1] status lines
    list $status [lindex $lines end-1] [lindex $lines end]
} -match glob -result {0 {fuzz: survivor fuzz7_1 (ring, bare), lvs: wirecell fuzz7_1: fail: *} {fuzz: seed 7, 1 dict: 0 refused, 1 built, 1 survivor}}

cleanupTests
