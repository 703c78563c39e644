# Bad dicts through the whole build: one error line, a non-zero exit, and no view touched.
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases badinput]
set magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# Every view file under the copy, with its bytes.
proc digest {dir} {
    set views {}
    foreach folder {mag spice lef build/mag build/spice build/lef build/gds} {
        foreach path [lsort [glob -nocomplain -directory [file join $dir $folder] *]] {
            set channel [open $path rb]
            lappend views $path [read $channel]
            close $channel
        }
    }
    return $views
}

# A copy of the project with the views of ccp_n_abba in place, and the bad dict as its source.
proc scratch {case} {
    global root cases
    set dir [file join $root build test badinput $case]
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach folder {tiles leaf} {
        file copy [file join $root $folder] [file join $dir $folder]
    }
    foreach view {mag spice lef gds} {
        file mkdir [file join $dir build $view]
        set built [file join $root build $view ccp_n_abba.$view]
        if {![file exists $built]} {error "run make build first: no $built"}
        file copy $built [file join $dir build $view]
    }
    foreach view {mag spice lef} {
        file mkdir [file join $dir $view]
        file copy [file join $root $view ccp_n_abba.$view] [file join $dir $view]
    }
    file copy [file join $cases $case.tcl] [file join $dir cells ccp_n_abba.tcl]
    return $dir
}

proc build_bad {case} {
    global magic
    set dir [scratch $case]
    set before [digest $dir]
    set env_cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
    set ::env(CELL) ccp_n_abba
    set status [catch {exec {*}$magic [file join $dir tiles build.tcl] 2> [file join $dir stderr] > [file join $dir stdout]}]
    set ::env(CELL) $env_cell
    set channel [open [file join $dir stderr]]
    set lines [lsearch -all -inline -not [split [read $channel] \n] {}]
    close $channel
    set unchanged [expr {[digest $dir] eq $before}]
    return [list $status [llength $lines] [lindex $lines 0] $unchanged]
}

foreach {case key value} {
    fingers_0        fingers  0
    dummies_0        dummies  0
    plvt_l_034       l        0.34
    ratio_counts     ratio    {{1 2}}
    letter_no_device pattern  ABBC
    unknown_key      colour   red
    unbalanced_list  -        cells/ccp_n_abba.tcl
    missing_leaf     dev      nlvt_x
    mirror_not_diode nets     {{A {D DA G G S S} B {D DB G G S S}}}
    idac_switch_rows switch_rows 1
} {
    test badinput-$case "$case: one line naming $key and $value, exit 1, views unchanged" -body {
        lassign [build_bad $case] status count line unchanged
        list $status $count $unchanged \
            [string match "tiles: cells/ccp_n_abba.tcl: key $key, value $value: ?*" $line] $line
    } -match glob -result [list 1 1 1 1 *]
}

cleanupTests
