# Shapes drawn by the generators, recorded in place of Magic

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Walk a rectangle's outline and list the points that the rectangles miss
proc gaps_along {x0 y0 x1 y1 rectangles} {
    set gaps {}
    set step 0.05
    for {set x $x0} {$x <= $x1 + 1e-9} {set x [expr {$x + $step}]} {
        foreach y [list $y0 $y1] {
            if {![covered $x $y $rectangles]} {
                lappend gaps [format "%.3f,%.3f" $x $y]
            }
        }
    }
    for {set y $y0} {$y <= $y1 + 1e-9} {set y [expr {$y + $step}]} {
        foreach x [list $x0 $x1] {
            if {![covered $x $y $rectangles]} {
                lappend gaps [format "%.3f,%.3f" $x $y]
            }
        }
    }
    return $gaps
}

# List the coordinates that are off the 5 nm grid
proc off_grid {} {
    set off {}
    foreach shape $::magic::shapes {
        foreach value [lrange $shape 1 end] {
            set steps [expr {$value / 0.005}]
            if {abs($steps - round($steps)) > 1e-6} {
                lappend off $shape
                break
            }
        }
    }
    return $off
}

# Grid helpers
test drawing-grid-round {a length is rounded to the nearest 5 nm} {
    list [bedtrim::on_grid 0.0074] [bedtrim::on_grid 0.0076] [bedtrim::on_grid -1.2526]
} {0.005 0.010 -1.255}

test drawing-grid-up {a length is rounded up to the grid, and one on the grid stays} {
    list [bedtrim::on_grid_up 0.0051] [bedtrim::on_grid_up 0.005] [bedtrim::on_grid_up 7.2001]
} {0.010 0.005 7.205}

# Guard ring
test drawing-ring-closed {diffusion and metal close the ring along its centreline} {
    forget_drawing
    bedtrim::tap_ring 0 0 10 6
    list [gaps_along -0.2 -0.2 10.2 6.2 [shapes_on psd]] [gaps_along -0.2 -0.2 10.2 6.2 [shapes_on m1]]
} {{} {}}

test drawing-ring-contacts {each side of the ring holds a contact strip} {
    forget_drawing
    bedtrim::tap_ring 0 0 10 6
    set sides {}
    foreach point {{5 -0.2} {5 6.2} {-0.2 3} {10.2 3}} {
        lappend sides [covered {*}$point [shapes_on psc]]
    }
    set sides
} {1 1 1 1}

test drawing-ring-outer {the ring returns its outer box} {
    forget_drawing
    bedtrim::tap_ring 1 2 11 8
} {0.6 1.6 11.4 8.4}

# Guard ring cells of the library
foreach cell {guard_ring_10x10 guard_ring_20x20 guard_ring_30x30} {
    lassign [bedtrim::recipe $cell] - width height

    test drawing-ring-cell-$cell "$cell places one npn13G2 at the centre of a closed ring and labels its ports" {
        forget_drawing
        bedtrim::guard_ring $width $height
        set x [expr {$width / 2.0 + 0.2}]
        set y [expr {$height / 2.0 + 0.2}]
        set names {}
        foreach label $::magic::labels {
            lappend names [lindex $label 0]
        }
        list $::magic::cells [gaps_along -$x -$y $x $y [shapes_on psd]] [lsort $names]
    } {{{npn13G2 0.000 0.000}} {} {B C E VSS}}
}

# npn arrays of the library
foreach cell {npn_array_1x8 npn_array_4x32 npn_array_9x72 npn_array_14x182} {
    lassign [bedtrim::recipe $cell] - m n switched

    test drawing-units-$cell "$cell places one npn13G2 at every grid point" {
        forget_drawing
        set plan [bedtrim::npn_array $m $n $switched]
        lassign [bedtrim::npn_pitch $plan] px py
        set misplaced {}
        foreach unit [dict get $plan units] placed $::magic::cells {
            lassign $unit row col
            lassign $placed name x y
            if {$name ne "npn13G2" || abs($x - $col * $px) > 1e-6 || abs($y - $row * $py) > 1e-6} {
                lappend misplaced $placed
            }
        }
        list [llength $::magic::cells] $misplaced
    } [list [expr {([dict get [bedtrim::npn_plan $m $n $switched] grid]) ** 2}] {}]

    test drawing-ports-$cell "$cell labels every port on metal" {
        forget_drawing
        set plan [bedtrim::npn_array $m $n $switched]
        set names {}
        foreach label $::magic::labels {
            lassign $label name layer
            if {$layer in {m1 m2 m3}} {
                lappend names $name
            }
        }
        expr {[lsort $names] eq [lsort [bedtrim::npn_ports $plan]]}
    } 1

    test drawing-grid-$cell "$cell draws every shape on the 5 nm grid" {
        forget_drawing
        bedtrim::npn_array $m $n $switched
        off_grid
    } {}

    test drawing-ring-$cell "$cell sits inside a closed ring" {
        forget_drawing
        set plan [bedtrim::npn_array $m $n $switched]
        lassign [bedtrim::npn_outline $plan] x0 y0 x1 y1
        gaps_along [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [shapes_on psd]
    } {}
}

cleanupTests
