# Guard-ring pieces: a tap band 0.41 um wide with one contact, and li and met1 over its whole
# width, so that pieces join in any orientation. A side piece is 1.0 um long and abuts the next
# one, and a corner piece is the 0.41 um square. The n-tap pieces carry their own n-well 0.215 um
# beyond the tap on every side, which makes it the least n-well width of 0.84 um.
source [file join [file dirname [info script]] common.tcl]

proc ring_piece {name tap shape} {
    switch -- $tap {
        ptap {set band psubdiff; set contact psubdiffcont; set supply VSS}
        ntap {set band nsubdiff; set contact nsubdiffcont; set supply VDD}
        default {error "leaf $name: unknown tap $tap"}
    }
    set width 0.41
    set length [expr {$shape eq "corner" ? $width : 1.0}]
    set middle [expr {$length / 2.0}]
    leaf_begin $name

    # TAP BAND
    rect $band 0 0 $length $width
    rect $contact [expr {$middle - 0.085}] 0.12 [expr {$middle + 0.085}] 0.29

    # LI AND MET1
    rect li 0 0 $length $width
    rect mcon [expr {$middle - 0.085}] 0.12 [expr {$middle + 0.085}] 0.29
    rect metal1 0 0 $length $width

    if {$tap eq "ntap"} {
        rect nwell -0.215 -0.215 [expr {$length + 0.215}] [expr {$width + 0.215}]
    }

    leaf_end $name [list 0 0 $length $width] [list kind ring tap $tap shape $shape \
        supply $supply pitch [list [um $length] [um $width]]]
}
