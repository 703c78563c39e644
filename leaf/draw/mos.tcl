# One MOS finger on a fixed column pitch. Source is on the left, drain on the right, and the gate
# contact sits above the diffusion. Source, gate and drain run on met1 columns 0.45 um apart over
# the whole height of the leaf, which reaches as far below the diffusion as above it, so that a
# connection made at the top end is the mirror image of one made at the bottom end. Both ends are
# pin boxes that strap.tcl extends to the tracks.
source [file join [file dirname [info script]] common.tcl]

proc mos_finger {name type w l {threshold lvt}} {
    # The nvt finger is drawn in the MV types alone. Magic's GDS output adds the thick-oxide
    # marker (HVI) 0.185 um around the diffusion and the implants of the native device.
    switch -- $type/$threshold {
        nmos/lvt {set diff ndiff;   set contact ndiffc; set gate nfetlvt
                  set device sky130_fd_pr__nfet_01v8_lvt}
        pmos/lvt {set diff pdiff;   set contact pdiffc; set gate pfetlvt
                  set device sky130_fd_pr__pfet_01v8_lvt}
        nmos/nvt {set diff mvndiff; set contact mvndc;  set gate nnfet
                  set device sky130_fd_pr__nfet_03v3_nvt}
        default {error "leaf $name: unknown type $type with threshold $threshold"}
    }
    # The gate column must clear the source and drain columns by the met1 spacing of 0.14 um.
    if {$l < 0.48} {
        error "leaf $name: L $l um leaves the gate column closer than 0.14 um to the source column"
    }
    leaf_begin $name

    # COLUMNS
    set gate_x0   0.5
    set gate_x1   [expr {$gate_x0 + $l}]
    set source_x  [expr {$gate_x0 - 0.115 - 0.085}]
    set drain_x   [expr {$gate_x1 + 0.115 + 0.085}]
    set gate_x    [expr {($gate_x0 + $gate_x1) / 2.0}]
    set pitch     [expr {$drain_x + 0.3}]
    set bottom    -0.5
    set top       [expr {$w + 0.5}]

    # DIFFUSION AND GATE
    rect $diff [expr {$source_x - 0.145}] 0.0 [expr {$drain_x + 0.145}] $w
    rect poly  $gate_x0 -0.13 $gate_x1 [expr {$w + 0.485}]
    rect $gate $gate_x0 0.0 $gate_x1 $w

    # SOURCE AND DRAIN: contact, li, mcons, met1 column
    foreach x [list $source_x $drain_x] {
        rect $contact [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$w - 0.06}]
        rect li [expr {$x - 0.085}] -0.02 [expr {$x + 0.085}] [expr {$w + 0.02}]
        mcon_column $x 0.0 $w
        rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    }

    # GATE CONTACT AND COLUMN
    set contact_y [expr {$w + 0.235}]
    rect polycont [expr {$gate_x - 0.085}] $contact_y [expr {$gate_x + 0.085}] [expr {$contact_y + 0.17}]
    rect li       [expr {$gate_x - 0.085}] [expr {$contact_y - 0.08}] [expr {$gate_x + 0.085}] [expr {$contact_y + 0.25}]
    rect mcon     [expr {$gate_x - 0.085}] $contact_y [expr {$gate_x + 0.085}] [expr {$contact_y + 0.17}]
    rect metal1   [expr {$gate_x - 0.15}] $bottom [expr {$gate_x + 0.15}] $top

    if {$type eq "pmos"} {
        rect nwell [expr {$source_x - 0.33}] -0.18 [expr {$drain_x + 0.33}] [expr {$w + 0.18}]
    }

    set pins {}
    set pins_top {}
    foreach {pin x} [list S $source_x G $gate_x D $drain_x] {
        set x0 [um [expr {$x - 0.15}]]
        set x1 [um [expr {$x + 0.15}]]
        lappend pins $pin [list $x0 [um $bottom] $x1 [um [expr {$bottom + 0.3}]]]
        lappend pins_top $pin [list $x0 [um [expr {$top - 0.3}]] $x1 [um $top]]
    }
    leaf_end $name [list 0 $bottom $pitch $top] [list device $device kind $type \
        w [um $w] l [um $l] pitch [list [um $pitch] [um [expr {$top - $bottom}]]] \
        pins $pins pins_top $pins_top]
}
