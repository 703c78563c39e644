# One p+ poly resistor of the xhigh kind, 0.35 um wide, running upwards. Each end is a contact
# head of xpc 2.16 um long, the least that holds the kit's 0.19 x 2.0 um licon slot, with li, a
# column of mcons and met1 over it. The met1 reaches 0.3 um beyond the head, and that end of it
# is the pin box: M at the bottom, P at the top.
source [file join [file dirname [info script]] common.tcl]

proc res_xhigh {name l} {
    # Magic extracts the body's drawn length plus 0.16 um as L, so the body is drawn 0.16 um short.
    set body [expr {$l - 0.16}]
    if {$body < 0.5} {
        error "leaf $name: L $l um gives a body shorter than 0.5 um"
    }
    leaf_begin $name

    # COLUMNS
    set width  0.35
    set head   2.16
    set reach  0.3
    set pitch  1.0
    set x      [expr {$pitch / 2.0}]
    set x0     [expr {$x - $width / 2.0}]
    set x1     [expr {$x + $width / 2.0}]
    set bottom [expr {-$head - $reach}]
    set top    [expr {$body + $head + $reach}]

    # BODY
    rect uhrpoly $x0 0.0 $x1 $body

    # HEADS: xpc, li, mcons, met1
    set pins {}
    foreach {pin y0 y1 metal_y0 metal_y1 pin_y0 pin_y1} [list \
            M -$head 0.0 $bottom 0.0 $bottom [expr {$bottom + $reach}] \
            P $body [expr {$body + $head}] $body $top [expr {$top - $reach}] $top] {
        rect xpc $x0 $y0 $x1 $y1
        rect li  $x0 $y0 $x1 $y1
        mcon_column $x $y0 $y1
        rect metal1 $x0 $metal_y0 $x1 $metal_y1
        lappend pins $pin [list [um $x0] [um $pin_y0] [um $x1] [um $pin_y1]]
    }

    leaf_end $name [list 0 $bottom $pitch $top] [list device sky130_fd_pr__res_xhigh_po_0p35 \
        kind res w [um $width] l [um $l] pitch [list [um $pitch] [um [expr {$top - $bottom}]]] \
        pins $pins]
}
