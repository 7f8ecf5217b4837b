# Shape merging and piece labelling

# Rectangles are {x0 y0 x1 y1}. A region is a list of bands {y0 y1 {x0 x1 x0 x1 ...}}
# from bottom to top, each holding sorted spans that neither overlap nor touch.
namespace eval shapes {
    namespace export *
}

# Rectangles of a set of types
proc shapes::rects_on {paint types} {
    set result {}
    foreach type $types {
        if {[dict exists $paint $type]} {
            lappend result {*}[dict get $paint $type]
        }
    }
    return $result
}

# Bounding box of rectangles
proc shapes::bounds {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Part of a rectangle inside a box, empty or inverted when there is none
proc shapes::clip {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    return [list [expr {max($x0, $bx0)}] [expr {max($y0, $by0)}] [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}]]
}

# Swap x and y of every rectangle
proc shapes::transpose {rects} {
    return [lmap rect $rects {lassign $rect x0 y0 x1 y1; list $y0 $x0 $y1 $x1}]
}

# Mirror rectangles about x = 0
proc shapes::mirror {rects} {
    return [lmap rect $rects {lassign $rect x0 y0 x1 y1; list [expr {-$x1}] $y0 [expr {-$x0}] $y1}]
}

# Merge spans {x0 x1} that overlap or touch into a sorted list x0 x1 x0 x1 ...
proc shapes::merge_spans {spans} {
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end]} {
            if {$b > [lindex $merged end]} {
                lset merged end $b
            }
        } else {
            lappend merged $a $b
        }
    }
    return $merged
}

proc shapes::intersect_spans {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        set a [expr {max([lindex $first $i], [lindex $second $j])}]
        set b [expr {min([lindex $first $i+1], [lindex $second $j+1])}]
        if {$b > $a} {
            lappend result $a $b
        }
        if {[lindex $first $i+1] < [lindex $second $j+1]} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $result
}

proc shapes::subtract_spans {first second} {
    set result {}
    foreach {a b} $first {
        set start $a
        foreach {c d} $second {
            if {$d <= $start || $c >= $b} {
                continue
            }
            if {$c > $start} {
                lappend result $start $c
            }
            set start [expr {max($start, $d)}]
        }
        if {$start < $b} {
            lappend result $start $b
        }
    }
    return $result
}

# Append a band, joining it to the previous one when they match
proc shapes::add_band {bandsVar y0 y1 spans} {
    upvar 1 $bandsVar bands
    if {[llength $bands] && [lindex $bands end 1] == $y0 && [lindex $bands end 2] eq $spans} {
        lset bands end 1 $y1
    } else {
        lappend bands [list $y0 $y1 $spans]
    }
}

# Merge rectangles into bands
proc shapes::bands {rects} {
    set starts [dict create]
    set stops [dict create]
    set spans [dict create]
    set ys {}
    set index 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            continue
        }
        dict lappend starts $y0 $index
        dict lappend stops $y1 $index
        dict set spans $index [list $x0 $x1]
        lappend ys $y0 $y1
        incr index
    }
    set ys [lsort -real -unique $ys]
    set active [dict create]
    set result {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set y [lindex $ys $i]
        if {[dict exists $stops $y]} {
            foreach k [dict get $stops $y] {
                dict unset active $k
            }
        }
        if {[dict exists $starts $y]} {
            foreach k [dict get $starts $y] {
                dict set active $k [dict get $spans $k]
            }
        }
        if {[dict size $active]} {
            add_band result $y [lindex $ys $i+1] [merge_spans [dict values $active]]
        }
    }
    return $result
}

proc shapes::band_rects {bands} {
    set rects {}
    foreach band $bands {
        lassign $band y0 y1 spans
        foreach {a b} $spans {
            lappend rects [list $a $y0 $b $y1]
        }
    }
    return $rects
}

# Label the joined pieces of a region, one label a span of each band
proc shapes::labels {bands} {
    set parents {}
    set result {}
    for {set j 0} {$j < [llength $bands]} {incr j} {
        lassign [lindex $bands $j] y0 y1 spans
        set own {}
        foreach {a b} $spans {
            lappend own [llength $parents]
            lappend parents [llength $parents]
        }

        # Join spans that share an edge with the band below
        if {$j > 0 && [lindex $bands $j-1 1] == $y0} {
            set below [lindex $bands $j-1 2]
            set below_labels [lindex $result end]
            set i 0
            set k 0
            while {$i < [llength $own] && $k < [llength $below_labels]} {
                lassign [lrange $spans [expr {2 * $i}] [expr {2 * $i + 1}]] a0 a1
                lassign [lrange $below [expr {2 * $k}] [expr {2 * $k + 1}]] b0 b1
                if {$a0 < $b1 && $b0 < $a1} {
                    set ra [root parents [lindex $own $i]]
                    set rb [root parents [lindex $below_labels $k]]
                    if {$ra != $rb} {
                        lset parents $ra $rb
                    }
                }
                if {$a1 < $b1} {
                    incr i
                } else {
                    incr k
                }
            }
        }
        lappend result $own
    }
    return [lmap own $result {lmap label $own {root parents $label}}]
}

# Find the root of a union-find entry, halving the path on the way
proc shapes::root {parentsVar label} {
    upvar 1 $parentsVar parents
    while {[lindex $parents $label] != $label} {
        set up [lindex $parents $label]
        lset parents $label [lindex $parents $up]
        set label $up
    }
    return $label
}

# Band and span that hold a point, as {band span}, or {} for open space.
# A point on the left end of a span is in it only when edges count.
proc shapes::locate {bands x y {edges 1}} {
    set band [lsearch -sorted -bisect -real -index 0 $bands $y]
    if {$band < 0 || $y >= [lindex $bands $band 1]} {
        return {}
    }
    set spans [lindex $bands $band 2]
    set i [lsearch -sorted -bisect -real $spans $x]
    if {$i < 0 || $i % 2} {
        return {}
    }
    if {!$edges && $x == [lindex $spans $i]} {
        return {}
    }
    return [list $band [expr {$i / 2}]]
}

# Connected pieces of rectangles, each a list of its rectangles
proc shapes::pieces {rects} {
    set bands [bands $rects]
    set labels [labels $bands]
    set result [dict create]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 < $x1 && $y0 < $y1} {
            dict lappend result [lindex $labels {*}[locate $bands $x0 $y0]] $rect
        }
    }
    return [dict values $result]
}

# Pieces that hold any of the marked rectangles, and the count of those that hold none
proc shapes::marked_pieces {rects marks} {
    set marked [dict create]
    foreach rect $marks {
        dict set marked $rect 1
    }
    set found {}
    set bare 0
    foreach piece [pieces $rects] {
        set hit 0
        foreach rect $piece {
            if {[dict exists $marked $rect]} {
                set hit 1
                break
            }
        }
        if {$hit} {
            lappend found $piece
        } else {
            incr bare
        }
    }
    return [list $found $bare]
}
