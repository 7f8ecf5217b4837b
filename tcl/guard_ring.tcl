# Substrate guard ring

namespace eval bedtrim {
    # ring cross-section in um
    variable ring_diffusion 0.40
    variable ring_metal 0.30
    variable ring_contact 0.16
}

# Draw a closed ptap ring whose inner edge is the given box, and return its outer box
proc bedtrim::ptap_ring {x0 y0 x1 y1} {
    variable ring_diffusion
    variable ring_metal
    variable ring_contact
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "ptap_ring: '$value' is not a length in um"
        }
    }
    if {$x1 - $x0 < 1.0 || $y1 - $y0 < 1.0} {
        error "ptap_ring: the enclosed area must be at least 1 um on each side"
    }

    # centreline of the ring
    set half [expr {$ring_diffusion / 2.0}]
    set cx0 [expr {$x0 - $half}]
    set cy0 [expr {$y0 - $half}]
    set cx1 [expr {$x1 + $half}]
    set cy1 [expr {$y1 + $half}]

    # Paint diffusion and metal on all four sides
    foreach {layer width} [list psd $ring_diffusion m1 $ring_metal] {
        set w [expr {$width / 2.0}]
        rect $layer [expr {$cx0 - $w}] [expr {$cy0 - $w}] [expr {$cx1 + $w}] [expr {$cy0 + $w}]
        rect $layer [expr {$cx0 - $w}] [expr {$cy1 - $w}] [expr {$cx1 + $w}] [expr {$cy1 + $w}]
        rect $layer [expr {$cx0 - $w}] [expr {$cy0 - $w}] [expr {$cx0 + $w}] [expr {$cy1 + $w}]
        rect $layer [expr {$cx1 - $w}] [expr {$cy0 - $w}] [expr {$cx1 + $w}] [expr {$cy1 + $w}]
    }

    # Contact along every side, keeping the corners apart
    set c [expr {$ring_contact / 2.0}]
    set gap 0.40
    rect psc $cx0 [expr {$cy0 - $c}] $cx1 [expr {$cy0 + $c}]
    rect psc $cx0 [expr {$cy1 - $c}] $cx1 [expr {$cy1 + $c}]
    rect psc [expr {$cx0 - $c}] [expr {$cy0 + $gap}] [expr {$cx0 + $c}] [expr {$cy1 - $gap}]
    rect psc [expr {$cx1 - $c}] [expr {$cy0 + $gap}] [expr {$cx1 + $c}] [expr {$cy1 - $gap}]

    return [list [expr {$x0 - $ring_diffusion}] [expr {$y0 - $ring_diffusion}] \
                 [expr {$x1 + $ring_diffusion}] [expr {$y1 + $ring_diffusion}]]
}

# Label the ring's lower left corner as the substrate port
proc bedtrim::ring_port {inner {net VSS}} {
    variable ring_diffusion
    lassign $inner x0 y0
    set edge [expr {$ring_diffusion - 0.05}]
    pin $net m1 [expr {$x0 - $edge}] [expr {$y0 - $edge}] [expr {$x0 - 0.05}] [expr {$y0 - 0.05}]
}

# Draw one npn13G2 unit in a ring of the given inner size, so that LVS sees the ring tie its substrate
proc bedtrim::guard_ring {width height} {
    variable npn_cell
    set x0 [expr {-$width / 2.0}]
    set y0 [expr {-$height / 2.0}]
    set inner [list $x0 $y0 [expr {-$x0}] [expr {-$y0}]]
    ptap_ring {*}$inner
    ring_port $inner
    box_um 0 0 0 0
    ::magic::getcell $npn_cell child 0 0

    # Label the unit's terminals on its Metal1 pads
    pin C m1 -0.3 1.05 0.3 1.21
    pin B m1 -0.3 -1.22 0.3 -1.06
    pin E m1 -0.2 -0.2 0.2 0.2
}
