# Guard ring closure

namespace eval checker {
    # Magic layer names after flattening, tap diffusion with its contacts, and what lies on metal1
    variable tap_contacts {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
    variable tap_layers {psubdiff ptapdiff hvpsubdiff hvptapdiff psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
    variable metal1_layers {metal1 via1 psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont
        nsubdiffcont ntapdiffcont ndiffc pdiffc hvndiffc hvpdiffc pbasec nemitterc gemitterc hvnemitterc polycont}
}

# Rectangles of a set of layers
proc checker::rects_on {rects layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend result {*}[dict get $rects $layer]
        }
    }
    return $result
}

# Swap x and y of every rectangle
proc checker::transpose {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend result [list $y0 $x0 $y1 $x1]
    }
    return $result
}

# Bounding box of rectangles
proc checker::bounds {rects} {
    lassign [lindex $rects 0] bx0 by0 bx1 by1
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set bx0 [expr {min($bx0, $x0)}]
        set by0 [expr {min($by0, $y0)}]
        set bx1 [expr {max($bx1, $x1)}]
        set by1 [expr {max($by1, $y1)}]
    }
    return [list $bx0 $by0 $bx1 $by1]
}

# Cut the rectangles into rows between their y edges, with the merged x runs of material in each row
proc checker::raster {rects} {
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 < $x1 && $y0 < $y1} {
            lappend ys $y0 $y1
        }
    }
    set ys [lsort -integer -unique $ys]
    set index [dict create]
    set i 0
    foreach y $ys {
        dict set index $y $i
        incr i
    }
    set rows [lrepeat [expr {max([llength $ys] - 1, 0)}] {}]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 >= $x1 || $y0 >= $y1} {
            continue
        }
        for {set j [dict get $index $y0]} {$j < [dict get $index $y1]} {incr j} {
            lset rows $j end+1 [list $x0 $x1]
        }
    }

    # Merge runs that overlap or touch
    set merged {}
    foreach row $rows {
        set runs {}
        foreach run [lsort -integer -index 0 $row] {
            lassign $run x0 x1
            if {[llength $runs] && $x0 <= [lindex $runs end 1]} {
                lset runs end 1 [expr {max([lindex $runs end 1], $x1)}]
            } else {
                lappend runs $run
            }
        }
        lappend merged $runs
    }
    return [dict create ys $ys rows $merged]
}

# Find the root of a union-find entry
proc checker::root {parentsName node} {
    upvar 1 $parentsName parents
    while {[dict get $parents $node] ne $node} {
        set next [dict get $parents $node]
        dict set parents $node [dict get $parents $next]
        set node $next
    }
    return $node
}

# Join runs of two neighbouring rows that share an edge of positive length
proc checker::join_rows {parentsName upper lower upper_runs lower_runs} {
    upvar 1 $parentsName parents
    set i 0
    set k 0
    while {$i < [llength $upper_runs] && $k < [llength $lower_runs]} {
        lassign [lindex $upper_runs $i] a0 a1
        lassign [lindex $lower_runs $k] b0 b1
        if {$a0 < $b1 && $b0 < $a1} {
            set ra [root parents $upper,$i]
            set rb [root parents $lower,$k]
            if {$ra ne $rb} {
                dict set parents $ra $rb
            }
        }
        if {$a1 < $b1} {
            incr i
        } else {
            incr k
        }
    }
}

# Connected pieces of material, as a list of rectangle lists
proc checker::pieces {rects} {
    set grid [raster $rects]
    set ys [dict get $grid ys]
    set rows [dict get $grid rows]
    set parents [dict create]
    set j 0
    foreach row $rows {
        for {set i 0} {$i < [llength $row]} {incr i} {
            dict set parents $j,$i $j,$i
        }
        if {$j > 0} {
            join_rows parents $j [expr {$j - 1}] $row [lindex $rows [expr {$j - 1}]]
        }
        incr j
    }

    # Give each rectangle the piece of the run under its lower left corner
    set index [dict create]
    set j 0
    foreach y $ys {
        dict set index $y $j
        incr j
    }
    set result [dict create]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 >= $x1 || $y0 >= $y1} {
            continue
        }
        set j [dict get $index $y0]
        set i 0
        foreach run [lindex $rows $j] {
            lassign $run r0 r1
            if {$r0 <= $x0 && $x0 < $r1} {
                break
            }
            incr i
        }
        dict lappend result [root parents $j,$i] $rect
    }
    return [dict values $result]
}

# Tell for each point whether material encloses it, reached from outside through open space
proc checker::enclosed {rects points} {
    set grid [raster $rects]
    set ys [dict get $grid ys]
    set rows [dict get $grid rows]
    lassign [bounds $rects] bx0 by0 bx1 by1
    set left [expr {$bx0 - 1}]
    set right [expr {$bx1 + 1}]

    # List the open runs of each row, the first and last reaching outside
    set air {}
    foreach row $rows {
        set runs {}
        set x $left
        foreach run $row {
            lassign $run x0 x1
            if {$x0 > $x} {
                lappend runs [list $x $x0]
            }
            set x $x1
        }
        if {$x < $right} {
            lappend runs [list $x $right]
        }
        lappend air $runs
    }

    # Join the open runs, starting from outside
    set parents [dict create outside outside]
    set j 0
    foreach runs $air {
        for {set i 0} {$i < [llength $runs]} {incr i} {
            lassign [lindex $runs $i] x0 x1
            dict set parents $j,$i $j,$i
            if {$x0 == $left || $x1 == $right || $j == 0 || $j == [llength $air] - 1} {
                dict set parents $j,$i outside
            }
        }
        if {$j > 0} {
            join_rows parents $j [expr {$j - 1}] $runs [lindex $air [expr {$j - 1}]]
        }
        incr j
    }
    set outside [root parents outside]

    # Look each point up
    set result {}
    foreach point $points {
        lassign $point px py
        if {$py < [lindex $ys 0] || $py >= [lindex $ys end] || $px <= $left || $px >= $right} {
            lappend result 0
            continue
        }
        set j [expr {[lsearch -integer -sorted -bisect $ys $py]}]
        set state 1
        set i 0
        foreach run [lindex $air $j] {
            lassign $run x0 x1
            if {$x0 < $px && $px < $x1} {
                set state [expr {[root parents $j,$i] ne $outside}]
                break
            }
            incr i
        }
        lappend result $state
    }
    return $result
}

# Width of a ring's left side, the run length that most of the side's height gives at the outer edge
proc checker::side_width {grid edge} {
    set ys [dict get $grid ys]
    set votes [dict create]
    set j 0
    foreach row [dict get $grid rows] {
        set first [lindex $row 0]
        if {[llength $first] && [lindex $first 0] == $edge} {
            dict incr votes [expr {[lindex $first 1] - [lindex $first 0]}] \
                [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        }
        incr j
    }
    set best 0
    set weight 0
    dict for {width count} $votes {
        if {$count > $weight} {
            set best $width
            set weight $count
        }
    }
    return $best
}

# Spans along a line x = position that no material covers, between low and high
proc checker::uncovered {grid position low high} {
    set ys [dict get $grid ys]
    set spans {}
    set start {}
    set j 0
    foreach row [dict get $grid rows] {
        set y0 [lindex $ys $j]
        set y1 [lindex $ys [expr {$j + 1}]]
        incr j
        if {$y1 <= $low || $y0 >= $high} {
            continue
        }
        set covered 0
        foreach run $row {
            if {[lindex $run 0] <= $position && $position <= [lindex $run 1]} {
                set covered 1
                break
            }
        }
        if {!$covered && $start eq ""} {
            set start [expr {max($y0, $low)}]
        } elseif {$covered && $start ne ""} {
            lappend spans [list $start $y0]
            set start {}
        }
    }
    if {$start ne ""} {
        lappend spans [list $start $high]
    }
    return $spans
}

# Mirror rectangles about x = 0
proc checker::mirror {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend result [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
    }
    return $result
}

# Widths of the four sides and the gaps along each side's centreline
proc checker::ring_sides {rects} {
    lassign [bounds $rects] bx0 by0 bx1 by1
    set rows [raster $rects]
    set columns [raster [transpose $rects]]

    # Measure every side as a left side, on mirrored and transposed copies
    set widths [dict create \
        left [side_width $rows $bx0] \
        right [side_width [raster [mirror $rects]] [expr {-$bx1}]] \
        bottom [side_width $columns $by0] \
        top [side_width [raster [mirror [transpose $rects]]] [expr {-$by1}]]]

    # Walk each centreline from corner to corner
    set centres [dict create \
        left [expr {$bx0 + [dict get $widths left] / 2.0}] \
        right [expr {$bx1 - [dict get $widths right] / 2.0}] \
        bottom [expr {$by0 + [dict get $widths bottom] / 2.0}] \
        top [expr {$by1 - [dict get $widths top] / 2.0}]]
    set gaps {}
    foreach {side grid low high} [list left $rows $by0 $by1 right $rows $by0 $by1 \
                                       bottom $columns $bx0 $bx1 top $columns $bx0 $bx1] {
        set at [dict get $centres $side]
        foreach span [uncovered $grid $at $low $high] {
            lappend gaps [list $side $at {*}$span]
        }
    }
    return [dict create box [list $bx0 $by0 $bx1 $by1] widths $widths gaps $gaps]
}

# Clip rectangles to the band between a box and the box shrunk by the side widths
proc checker::clip_to_band {rects box widths} {
    lassign $box bx0 by0 bx1 by1
    set ix0 [expr {$bx0 + [dict get $widths left]}]
    set iy0 [expr {$by0 + [dict get $widths bottom]}]
    set ix1 [expr {$bx1 - [dict get $widths right]}]
    set iy1 [expr {$by1 - [dict get $widths top]}]
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set x0 [expr {max($x0, $bx0)}]
        set y0 [expr {max($y0, $by0)}]
        set x1 [expr {min($x1, $bx1)}]
        set y1 [expr {min($y1, $by1)}]
        if {$x0 >= $x1 || $y0 >= $y1} {
            continue
        }
        # Keep the parts below, above, left and right of the inner box
        foreach part [list \
            [list $x0 $y0 $x1 [expr {min($y1, $iy0)}]] \
            [list $x0 [expr {max($y0, $iy1)}] $x1 $y1] \
            [list $x0 [expr {max($y0, $iy0)}] [expr {min($x1, $ix0)}] [expr {min($y1, $iy1)}]] \
            [list [expr {max($x0, $ix1)}] [expr {max($y0, $iy0)}] $x1 [expr {min($y1, $iy1)}]]] {
            lassign $part p0 q0 p1 q1
            if {$p0 < $p1 && $q0 < $q1} {
                lappend result $part
            }
        }
    }
    return $result
}

# Contacts in the band of each side
proc checker::contacted {contacts box widths} {
    lassign $box bx0 by0 bx1 by1
    set bands [dict create \
        left [list $bx0 $by0 [expr {$bx0 + [dict get $widths left]}] $by1] \
        right [list [expr {$bx1 - [dict get $widths right]}] $by0 $bx1 $by1] \
        bottom [list $bx0 $by0 $bx1 [expr {$by0 + [dict get $widths bottom]}]] \
        top [list $bx0 [expr {$by1 - [dict get $widths top]}] $bx1 $by1]]
    set result [dict create]
    dict for {side band} $bands {
        lassign $band b0 c0 b1 c1
        set count 0
        foreach rect $contacts {
            lassign $rect x0 y0 x1 y1
            if {$x0 >= $b0 && $x1 <= $b1 && $y0 >= $c0 && $y1 <= $c1} {
                incr count
            }
        }
        dict set result $side $count
    }
    return $result
}

# Check every guard ring of a flat layout around the device points
proc checker::check_rings {rects points} {
    variable tap_layers
    variable tap_contacts
    variable metal1_layers
    set tap [rects_on $rects $tap_layers]
    if {![llength $tap]} {
        return [dict create rings {} lonely $points taps 0 bare 0]
    }

    # Take as a ring every contacted piece of tap whose box holds a device. The kit's npn13G2
    # carries an uncontacted ring of its own, which is not a guard ring.
    set contact_rects [dict create]
    foreach rect [rects_on $rects $tap_contacts] {
        dict set contact_rects $rect 1
    }
    set rings {}
    set held {}
    set taps 0
    set bare 0
    foreach piece [pieces $tap] {
        set contacted 0
        foreach rect $piece {
            if {[dict exists $contact_rects $rect]} {
                set contacted 1
                break
            }
        }
        if {!$contacted} {
            incr bare
            continue
        }
        lassign [bounds $piece] bx0 by0 bx1 by1
        set inside {}
        set i 0
        foreach point $points {
            lassign $point px py
            if {$bx0 < $px && $px < $bx1 && $by0 < $py && $py < $by1} {
                lappend inside $i
            }
            incr i
        }
        if {![llength $inside]} {
            incr taps
            continue
        }
        lappend held {*}$inside
        set inner [lmap i $inside {lindex $points $i}]

        # Diffusion loop, then metal1 and contacts over the same band
        set sides [ring_sides $piece]
        set box [dict get $sides box]
        set widths [dict get $sides widths]
        set open [lsearch -all -exact [enclosed $piece $inner] 0]
        set ring [dict create box $box widths $widths \
            diffusion [dict create open [llength $open] gaps [dict get $sides gaps]]]

        set metal [clip_to_band [rects_on $rects $metal1_layers] $box $widths]
        if {[llength $metal]} {
            set metal_sides [ring_sides $metal]
            set metal_open [lsearch -all -exact [enclosed $metal $inner] 0]
            dict set ring metal1 [dict create open [llength $metal_open] gaps [dict get $metal_sides gaps]]
        } else {
            dict set ring metal1 [dict create open [llength $inner] gaps {} missing 1]
        }
        dict set ring contacts [contacted [clip_to_band [rects_on $rects $tap_contacts] $box $widths] $box $widths]
        dict set ring devices [llength $inner]
        lappend rings $ring
    }

    # Devices that no ring holds
    set lonely {}
    set i 0
    foreach point $points {
        if {$i ni $held} {
            lappend lonely $point
        }
        incr i
    }
    return [dict create rings $rings lonely $lonely taps $taps bare $bare]
}
