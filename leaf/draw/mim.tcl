# One MIM capacitor between a met3 bottom plate and the capm top plate, with a 2 um square of
# top-plate contacts under a met4 pad at its centre. The fixed box reaches half the 1.2 um plate
# spacing beyond the plate at the left and right, so that units abut in x at the least spacing.
# Rows are kept apart by the array, which routes the bottom plates in the channels between them.
source [file join [file dirname [info script]] common.tcl]

proc mim_unit {name w l} {
    set border 0.14                       ;# met3 around capm (capm.3)
    set gap 1.2                           ;# between bottom plates (capm.2b)
    set side 2.0                          ;# contact square
    if {$w < $side + 2 * $border || $l < $side + 2 * $border} {
        error "leaf $name: W $w and L $l um leave no room for the $side um square of top-plate contacts"
    }
    leaf_begin $name

    # PLATES
    rect mimcap 0 0 $w $l
    rect metal3 [expr {-$border}] [expr {-$border}] [expr {$w + $border}] [expr {$l + $border}]

    # TOP-PLATE CONTACT: mimcc makes the grid of via3 cuts, and met4 covers it by 0.1 um
    set x [expr {$w / 2.0}]
    set y [expr {$l / 2.0}]
    set half [expr {$side / 2.0}]
    rect mimcc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$half + 0.1}]
    set pad [list [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] \
        [um [expr {$y + $half}]]]
    rect metal4 {*}$pad

    # The bottom-plate pin is the middle of the plate's lower edge, where the array hangs a met3
    # tab down into the channel below.
    set plate [list [um [expr {$x - 0.5}]] [um [expr {-$border}]] [um [expr {$x + 0.5}]] \
        [um [expr {0.3 - $border}]]]
    set left [expr {-$border - $gap / 2.0}]
    set right [expr {$w + $border + $gap / 2.0}]
    leaf_end $name [list $left [expr {-$border}] $right [expr {$l + $border}]] [list kind cap \
        device sky130_fd_pr__cap_mim_m3_1 w [um $w] l [um $l] \
        pitch [list [um [expr {$right - $left}]] [um [expr {$l + 2 * $border}]]] \
        pins [list T $pad B $plate]]
}
