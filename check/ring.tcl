# Guard ring closure

foreach part {layers shapes} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

# Tell for each point whether material encloses it, so that no open space reaches it from outside
proc checker::enclosed {rects points} {
    lassign [shapes::bounds $rects] bx0 by0 bx1 by1
    set left [expr {$bx0 - 1}]
    set right [expr {$bx1 + 1}]

    # Open space inside the frame
    set air {}
    set y $by0
    foreach band [shapes::bands $rects] {
        lassign $band y0 y1 spans
        if {$y0 > $y} {
            lappend air [list $y $y0 [list $left $right]]
        }
        lappend air [list $y0 $y1 [shapes::subtract_spans [list $left $right] $spans]]
        set y $y1
    }

    # Mark the open space that reaches outside
    set labels [shapes::labels $air]
    set outside [dict create]
    set j 0
    foreach band $air own $labels {
        foreach {a b} [lindex $band 2] label $own {
            if {$j == 0 || $j == [llength $air] - 1 || $a == $left || $b == $right} {
                dict set outside $label 1
            }
        }
        incr j
    }

    # Look each point up, material counting as enclosed
    set result {}
    foreach point $points {
        lassign $point px py
        if {$py < $by0 || $py >= $by1 || $px <= $left || $px >= $right} {
            lappend result 0
            continue
        }
        set place [shapes::locate $air $px $py 0]
        lappend result [expr {![llength $place] || ![dict exists $outside [lindex $labels {*}$place]]}]
    }
    return $result
}

# Width of a ring's left side, the span length that most of the side's height gives at the outer edge
proc checker::side_width {bands edge} {
    set votes [dict create]
    foreach band $bands {
        lassign $band y0 y1 spans
        if {[lindex $spans 0] == $edge} {
            dict incr votes [expr {[lindex $spans 1] - [lindex $spans 0]}] [expr {$y1 - $y0}]
        }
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

# Spans along the line x = position from low to high that no material covers
proc checker::uncovered {bands position low high} {
    set covered {}
    foreach band $bands {
        lassign $band y0 y1 spans
        foreach {a b} $spans {
            if {$a <= $position && $position <= $b} {
                lappend covered [list $y0 $y1]
                break
            }
        }
    }
    return [shapes::subtract_spans [list $low $high] [shapes::merge_spans $covered]]
}

# Widths of the four sides and the gaps along each side's centreline
proc checker::ring_sides {rects} {
    lassign [shapes::bounds $rects] bx0 by0 bx1 by1
    set rows [shapes::bands $rects]
    set columns [shapes::bands [shapes::transpose $rects]]

    # Measure every side as a left side, on mirrored and transposed copies
    set widths [dict create \
        left [side_width $rows $bx0] \
        right [side_width [shapes::bands [shapes::mirror $rects]] [expr {-$bx1}]] \
        bottom [side_width $columns $by0] \
        top [side_width [shapes::bands [shapes::mirror [shapes::transpose $rects]]] [expr {-$by1}]]]

    # Walk each centreline from corner to corner
    set centres [dict create \
        left [expr {$bx0 + [dict get $widths left] / 2.0}] \
        right [expr {$bx1 - [dict get $widths right] / 2.0}] \
        bottom [expr {$by0 + [dict get $widths bottom] / 2.0}] \
        top [expr {$by1 - [dict get $widths top] / 2.0}]]
    set gaps {}
    foreach {side bands low high} [list left $rows $by0 $by1 right $rows $by0 $by1 \
                                        bottom $columns $bx0 $bx1 top $columns $bx0 $bx1] {
        set at [dict get $centres $side]
        foreach {from to} [uncovered $bands $at $low $high] {
            lappend gaps [list $side $at $from $to]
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
        lassign [shapes::clip $rect $box] x0 y0 x1 y1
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
    set rings {}
    set held {}
    set taps 0
    set bare 0
    dict for {kind types} $::layers::rings {
        lassign $types tap_types contact_types
        set tap [shapes::rects_on $rects $tap_types]
        set contacts [shapes::rects_on $rects $contact_types]
        if {![llength $tap]} {
            continue
        }

        # Take as a ring every contacted piece of tap whose box holds a device. The kit's npn13G2
        # carries an uncontacted ring of its own, which is not a guard ring.
        lassign [shapes::marked_pieces $tap $contacts] pieces uncontacted
        incr bare $uncontacted
        foreach piece $pieces {
            lassign [shapes::bounds $piece] bx0 by0 bx1 by1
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
            set ring [dict create kind $kind box $box widths $widths \
                diffusion [dict create open [llength $open] gaps [dict get $sides gaps]]]

            set metal [clip_to_band [shapes::rects_on $rects [dict get $::layers::metal metal1]] $box $widths]
            if {[llength $metal]} {
                set metal_sides [ring_sides $metal]
                set metal_open [lsearch -all -exact [enclosed $metal $inner] 0]
                dict set ring metal1 [dict create open [llength $metal_open] gaps [dict get $metal_sides gaps]]
            } else {
                dict set ring metal1 [dict create open [llength $inner] gaps {} missing 1]
            }
            dict set ring contacts [contacted [clip_to_band $contacts $box $widths] $box $widths]
            dict set ring devices [llength $inner]
            lappend rings $ring
        }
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
