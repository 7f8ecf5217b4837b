# Substrate and well guard rings

namespace eval bedtrim {
    # ring cross-section in um
    variable ring_diffusion 0.40
    variable ring_metal 0.30
    variable ring_contact 0.16

    # diffusion and contact of each kind, and the n-well's reach beyond an ntap ring
    variable ring_kinds {ptap {psd psc} ntap {nsd nsc}}
    variable ring_well 0.31

    # the pmos that an ntap test ring holds: finger width, length and fingers
    variable ring_pmos_size {2 1 2}
}

# Draw a closed ptap or ntap ring whose inner edge is the given box, and return its outer box.
# An ntap ring sits in an n-well that covers the ring and all it encloses.
proc bedtrim::tap_ring {x0 y0 x1 y1 {kind ptap}} {
    variable ring_diffusion
    variable ring_metal
    variable ring_contact
    variable ring_kinds
    variable ring_well
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "tap_ring: '$value' is not a length in um"
        }
    }
    if {$x1 - $x0 < 1.0 || $y1 - $y0 < 1.0} {
        error "tap_ring: the enclosed area must be at least 1 um on each side"
    }
    if {![dict exists $ring_kinds $kind]} {
        error "tap_ring: unknown kind '$kind', known are [join [dict keys $ring_kinds] {, }]"
    }
    lassign [dict get $ring_kinds $kind] diffusion contact

    # centreline of the ring
    set half [expr {$ring_diffusion / 2.0}]
    set cx0 [expr {$x0 - $half}]
    set cy0 [expr {$y0 - $half}]
    set cx1 [expr {$x1 + $half}]
    set cy1 [expr {$y1 + $half}]

    # Paint diffusion and metal on all four sides
    foreach {layer width} [list $diffusion $ring_diffusion m1 $ring_metal] {
        set w [expr {$width / 2.0}]
        rect $layer [expr {$cx0 - $w}] [expr {$cy0 - $w}] [expr {$cx1 + $w}] [expr {$cy0 + $w}]
        rect $layer [expr {$cx0 - $w}] [expr {$cy1 - $w}] [expr {$cx1 + $w}] [expr {$cy1 + $w}]
        rect $layer [expr {$cx0 - $w}] [expr {$cy0 - $w}] [expr {$cx0 + $w}] [expr {$cy1 + $w}]
        rect $layer [expr {$cx1 - $w}] [expr {$cy0 - $w}] [expr {$cx1 + $w}] [expr {$cy1 + $w}]
    }

    # Contact along every side, keeping the corners apart
    set c [expr {$ring_contact / 2.0}]
    set gap 0.40
    rect $contact $cx0 [expr {$cy0 - $c}] $cx1 [expr {$cy0 + $c}]
    rect $contact $cx0 [expr {$cy1 - $c}] $cx1 [expr {$cy1 + $c}]
    rect $contact [expr {$cx0 - $c}] [expr {$cy0 + $gap}] [expr {$cx0 + $c}] [expr {$cy1 - $gap}]
    rect $contact [expr {$cx1 - $c}] [expr {$cy0 + $gap}] [expr {$cx1 + $c}] [expr {$cy1 - $gap}]

    set outer [list [expr {$x0 - $ring_diffusion}] [expr {$y0 - $ring_diffusion}] \
                    [expr {$x1 + $ring_diffusion}] [expr {$y1 + $ring_diffusion}]]
    if {$kind eq "ntap"} {
        lassign $outer ox0 oy0 ox1 oy1
        rect nwell [expr {$ox0 - $ring_well}] [expr {$oy0 - $ring_well}] [expr {$ox1 + $ring_well}] [expr {$oy1 + $ring_well}]
    }
    return $outer
}

# Label the ring's lower left corner as the substrate port
proc bedtrim::ring_port {inner {net VSS}} {
    variable ring_diffusion
    lassign $inner x0 y0
    set edge [expr {$ring_diffusion - 0.05}]
    pin $net m1 [expr {$x0 - $edge}] [expr {$y0 - $edge}] [expr {$x0 - 0.05}] [expr {$y0 - 0.05}]
}

# Draw a test cell in a ring of the given inner size. A ptap ring holds one npn13G2 unit, so that
# LVS sees the ring tie its substrate. An ntap ring holds one sg13_lv_pmos of two fingers, whose
# well the ring ties to VDD.
proc bedtrim::guard_ring {width height {kind ptap}} {
    variable npn_cell
    set x0 [expr {-$width / 2.0}]
    set y0 [expr {-$height / 2.0}]
    set inner [list $x0 $y0 [expr {-$x0}] [expr {-$y0}]]
    tap_ring {*}$inner $kind
    if {$kind eq "ntap"} {
        ring_port $inner VDD
        ring_pmos
        return
    }
    ring_port $inner
    box_um 0 0 0 0
    ::magic::getcell $npn_cell child 0 0

    # Label the unit's terminals on its Metal1 pads
    pin C m1 -0.3 1.05 0.3 1.21
    pin B m1 -0.3 -1.22 0.3 -1.06
    pin E m1 -0.2 -0.2 0.2 0.2
}

# One pmos of two fingers at the origin, with its outer strips joined as the source
proc bedtrim::ring_pmos {} {
    variable ring_pmos_size
    variable mos_strip_width
    variable mos_strip_inset
    variable mos_gate_bar
    lassign $ring_pmos_size w l nf
    mos_place [mos_cell pmos $ring_pmos_size] 0 0
    lassign [mos_strips $ring_pmos_size] left middle right
    set s [expr {$mos_strip_width / 2.0}]
    set bottom [expr {-$w / 2.0 + $mos_strip_inset}]

    # Source strips down to a bar below the device
    foreach x [list $left $right] {
        rect m1 [expr {$x - $s}] [expr {$bottom - 0.8}] [expr {$x + $s}] $bottom
    }
    rect m1 [expr {$left - $s}] [expr {$bottom - 0.8}] [expr {$right + $s}] [expr {$bottom - 0.5}]
    pin S m1 [expr {$left - $s}] [expr {$bottom - 0.8}] [expr {$left + $s}] [expr {$bottom - 0.5}]
    rect m1 [expr {$middle - $s}] [expr {$bottom + 0.2}] [expr {$middle + $s}] [expr {$bottom + 0.5}]
    pin D m1 [expr {$middle - $s}] [expr {$bottom + 0.2}] [expr {$middle + $s}] [expr {$bottom + 0.5}]

    # Gate bar over both fingers
    set bar_y0 [expr {$w / 2.0 + [lindex $mos_gate_bar 0]}]
    set bar_y1 [expr {$w / 2.0 + [lindex $mos_gate_bar 1]}]
    rect m1 [expr {$left + 0.25}] $bar_y0 [expr {$right - 0.25}] $bar_y1
    pin G m1 [expr {$left + 0.25}] $bar_y0 [expr {$right - 0.25}] $bar_y1
}
