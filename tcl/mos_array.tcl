# Rows of matched MOS units

namespace eval bedtrim {
    # finger geometry of the kit generator's lv devices, in um from the unit's origin
    variable mos_finger_extra 0.38
    variable mos_strip_width 0.30
    variable mos_strip_inset 0.075
    variable mos_gate_bar {0.115 0.325}

    # routing, metal2 tracks along each row and metal3 columns at the left
    variable mos_track_width 0.30
    variable mos_track_pitch 0.70
    variable mos_column_width 0.40
    variable mos_column_pitch 1.00
    variable mos_unit_gap 0.60
    variable mos_row_gap 0.60
    variable mos_ring_clearance 1.20

    # a tap strip at the foot of every row keeps each device within a few um of a tie (LU.a, LU.b)
    variable mos_tap_block 1.00

    # kit device of each type, its dummies' net, and the device cells made so far
    variable mos_devices {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable mos_dummies {nmos VSS pmos VDD}
    variable mos_cells {}
}

# Check one unit size: finger width, length and an even finger count, or an odd one for a
# switch, whose two sides then have as many strips each
proc bedtrim::mos_size {size {parity even}} {
    if {[llength $size] != 3} {
        error "mos_array: a unit size is finger width, length and finger count, not '$size'"
    }
    lassign $size w l nf
    foreach {name value} [list "finger width" $w length $l] {
        if {![string is double -strict $value] || $value < 0.5 || $value > 10.0} {
            error "mos_array: the $name must lie from 0.5 to 10 um, not '$value'"
        }
    }
    if {$parity eq "any"} {
        if {![string is integer -strict $nf] || $nf < 1} {
            error "mos_array: the finger count must be a whole number of at least 1, not '$nf'"
        }
    } elseif {$parity eq "odd"} {
        if {![string is integer -strict $nf] || $nf < 1 || $nf % 2 == 0} {
            error "mos_array: a switch's finger count must be odd and at least 1, not '$nf'"
        }
    } elseif {![string is integer -strict $nf] || $nf < 2 || $nf % 2} {
        error "mos_array: the finger count must be even and at least 2, not '$nf'"
    }
    return $size
}

# Strip positions of a unit, relative to its origin: even strips are outer, odd inner
proc bedtrim::mos_strips {size} {
    variable mos_finger_extra
    lassign [mos_size $size any] w l nf
    set pitch [expr {$l + $mos_finger_extra}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $strips
}

# Plan of an array: rows from the bottom, each a unit size and a list of group names, with
# D for a dummy. Groups give their outer, inner and gate nets. A row may add options: its own
# device type (whose dummies then sit on VSS or VDD), a finger parity, and the order of its tracks
# below and above, as drawn from the bottom up. A net may take several tracks below, as a shield
# between two others or as a track for each half of the row: the units of the left half drop
# to its first track and those of the right half to its last. Returns the tracks of each row.
proc bedtrim::mos_plan {type rows groups dummy} {
    variable mos_devices
    variable mos_dummies
    if {![dict exists $mos_devices $type]} {
        error "mos_array: unknown device type '$type', known are [join [dict keys $mos_devices] {, }]"
    }
    if {![llength $rows]} {
        error "mos_array: no rows"
    }
    dict for {name nets} $groups {
        if {$name eq "D" || [llength $nets] != 3} {
            error "mos_array: group $name must give outer, inner and gate nets, not '$nets'"
        }
    }
    set planned {}
    set index 0
    foreach row $rows {
        lassign $row size units options
        set row_type $type
        set row_dummy $dummy
        if {[dict exists $options type]} {
            set row_type [dict get $options type]
            if {![dict exists $mos_devices $row_type]} {
                error "mos_array: row $index has unknown device type '$row_type'"
            }
            set row_dummy [dict get $mos_dummies $row_type]
        }
        mos_size $size [expr {[dict exists $options parity] ? [dict get $options parity] : "even"}]
        if {[lindex $units 0] ne "D" || [lindex $units end] ne "D"} {
            error "mos_array: row $index must have a dummy at both ends, not '$units'"
        }
        set below {}
        set above {}
        foreach unit $units {
            if {$unit eq "D"} {
                set nets [list $row_dummy $row_dummy $row_dummy]
            } elseif {[dict exists $groups $unit]} {
                set nets [dict get $groups $unit]
            } else {
                error "mos_array: row $index holds unit '$unit', which no group names"
            }
            lassign $nets outer inner gate
            foreach net [list $outer $inner] {
                if {$net ni $below} {
                    lappend below $net
                }
            }
            if {$gate ni $above} {
                lappend above $gate
            }
        }
        foreach side {below above} {
            if {[dict exists $options $side]} {
                set order [dict get $options $side]
                if {[lsort -unique $order] ne [lsort [set $side]]} {
                    error "mos_array: row $index orders its tracks $side as '$order', but its nets there are '[set $side]'"
                }
                set $side $order
            }
        }
        lappend planned [dict create size $size units $units below $below above $above type $row_type dummy $row_dummy]
        incr index
    }
    return $planned
}

# Tap diffusion, contact and metal1 along a row from x0 to x1, centred on y
proc bedtrim::tap_strip {type x0 y x1} {
    variable ring_kinds
    lassign [dict get $ring_kinds [expr {$type eq "pmos" ? "ntap" : "ptap"}]] diffusion contact
    rect $diffusion $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect m1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.08}] [expr {$x1 - 0.3}] [expr {$y + 0.08}]
}

# Nets of a plan in the order of their columns and ports, first seen first
proc bedtrim::mos_nets {plan} {
    set nets {}
    foreach row $plan {
        foreach net [concat [dict get $row below] [dict get $row above]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Device cell of one size, made once by the kit's generator with its own contacts only
proc bedtrim::mos_cell {type size} {
    variable mos_devices
    variable mos_cells
    lassign $size w l nf
    set key [list $type $w $l $nf]
    if {[dict exists $mos_cells $key]} {
        return [dict get $mos_cells $key]
    }
    set top [::magic::cellname list self]
    set before [::magic::cellname list children $top]
    ::magic::box 0 0 0 0
    ::magic::gencell sg13g2::[dict get $mos_devices $type] bedtrim_probe \
        w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
    set made {}
    foreach child [::magic::cellname list children $top] {
        if {$child ni $before} {
            set made $child
        }
    }
    if {$made eq {}} {
        error "mos_array: the kit's generator made no cell for $type $size"
    }
    ::magic::select cell bedtrim_probe
    ::magic::delete
    dict set mos_cells $key $made
    return $made
}

# Place one unit with its origin at a point, and return its bounding box
proc bedtrim::mos_place {cell x y} {
    box_um $x $y $x $y
    ::magic::getcell $cell child 0 0
    ::magic::select cell [lindex [::magic::cellname list childinst [::magic::cellname list self]] end]
    set box [::magic::box values]
    ::magic::select clear
    return $box
}

# Box of one unit relative to its origin, from a unit placed at the origin and taken away again
proc bedtrim::mos_unit_box {type size} {
    set cell [mos_cell $type $size]
    set box [mos_place $cell 0 0]
    ::magic::select cell [lindex [::magic::cellname list childinst [::magic::cellname list self]] end]
    ::magic::delete
    ::magic::select clear
    return $box
}

# Draw the array: units in rows, strips down to their net's metal2 track below the row,
# gates up to a track above, and every track to a metal3 column of its net at the left.
# Returns the drawn box and each net's column.
proc bedtrim::mos_array {type rows groups dummy {options {}}} {
    variable mos_track_width
    variable mos_track_pitch
    variable mos_column_width
    variable mos_column_pitch
    variable mos_unit_gap
    variable mos_row_gap
    variable mos_strip_width
    variable mos_strip_inset
    variable mos_gate_bar
    variable mos_tap_block
    set plan [mos_plan $type $rows $groups $dummy]

    # Column pitch and order, the gap between units and the tracks' width and pitch, where the
    # plan sets its own
    set column_pitch $mos_column_pitch
    set column_order {}
    set unit_gap $mos_unit_gap
    set track_width $mos_track_width
    set track_pitch $mos_track_pitch
    dict for {key value} $options {
        switch -- $key {
            column_pitch {set column_pitch $value}
            column_order {set column_order $value}
            unit_gap {set unit_gap $value}
            track_width {set track_width $value}
            track_pitch {set track_pitch $value}
            default {error "mos_array: unknown option '$key'"}
        }
    }

    set boxes {}
    foreach row $plan {
        lappend boxes [mos_unit_box [dict get $row type] [dict get $row size]]
    }

    set nets [mos_nets $plan]
    if {[llength $column_order]} {
        if {[lsort $column_order] ne [lsort $nets]} {
            error "mos_array: the column order '$column_order' does not hold the nets '$nets'"
        }
        set nets $column_order
    }
    set columns [dict create]
    set index 0
    foreach net $nets {
        dict set columns $net [expr {-1.0 - $index * $column_pitch}]
        incr index
    }
    set left [expr {[dict get $columns [lindex $nets end]] - $mos_column_width / 2.0}]

    # Widest row sets the track length
    set width 0.0
    foreach row $plan box $boxes {
        lassign $box bx0 - bx1
        set count [llength [dict get $row units]]
        set width [expr {max($width, $count * ($bx1 - $bx0) + ($count - 1) * $unit_gap)}]
    }

    # Give every row the same pitch and the same unit centre within it, so that a pattern
    # that is symmetric row by row and in row order keeps every group on the centre
    set half [expr {$track_width / 2.0}]
    set below_most 0
    set above_most 0
    set down 0.0
    set up 0.0
    foreach row $plan box $boxes {
        set below_most [expr {max($below_most, [llength [dict get $row below]])}]
        set above_most [expr {max($above_most, [llength [dict get $row above]])}]
        set down [expr {max($down, -[lindex $box 1])}]
        set up [expr {max($up, [lindex $box 3])}]
    }
    set centre [expr {$mos_tap_block + $below_most * $track_pitch + $mos_row_gap + $down}]
    set pitch [expr {$centre + $up + $mos_row_gap + $above_most * $track_pitch}]

    set spans [dict create]
    set s [expr {$mos_strip_width / 2.0}]
    set index 0
    foreach row $plan box $boxes {
        lassign $box bx0 by0 bx1 by1
        lassign [dict get $row size] w l nf
        set units [dict get $row units]
        set row_type [dict get $row type]
        set row_dummy [dict get $row dummy]
        set y [expr {$index * $pitch}]
        set cy [expr {$y + $centre}]

        # Tap strip at the foot of the row, tied to the dummy net's column
        set tap_y [expr {$y + $mos_tap_block / 2.0 - 0.1}]
        tap_strip $row_type [expr {[dict get $columns $row_dummy] - $mos_column_width / 2.0}] $tap_y $width
        via_stack [dict get $columns $row_dummy] $tap_y m3
        dict lappend spans $row_dummy $tap_y

        # A pmos row in an array on the substrate gets an n-well of its own, from below its tap
        # strip to just above its units, clear of the rows on either side
        if {$row_type eq "pmos" && $type eq "nmos"} {
            rect nwell [expr {[dict get $columns $row_dummy] - $mos_column_width / 2.0 - 0.31}] [expr {$tap_y - 0.51}] \
                [expr {$width + 0.31}] [expr {$cy + $by1 + 0.1}]
        }

        # Tracks below the row and above it
        set tracks [dict create]
        set ty [expr {$y + $mos_tap_block + $half}]
        foreach net [dict get $row below] {
            dict lappend tracks $net $ty
            rect m2 $left [expr {$ty - $half}] $width [expr {$ty + $half}]
            dict lappend spans $net $ty
            set ty [expr {$ty + $track_pitch}]
        }
        set gate_tracks [dict create]
        set gy [expr {$cy + $up + $mos_row_gap + $half}]
        foreach net [dict get $row above] {
            if {![dict exists $gate_tracks $net]} {
                dict set gate_tracks $net $gy
            }
            rect m2 $left [expr {$gy - $half}] $width [expr {$gy + $half}]
            dict lappend spans $net $gy
            set gy [expr {$gy + $track_pitch}]
        }

        # Units, centred so that every row shares the array's vertical axis
        set unit_width [expr {$bx1 - $bx0}]
        set row_width [expr {[llength $units] * $unit_width + ([llength $units] - 1) * $unit_gap}]
        set x [expr {($width - $row_width) / 2.0 - $bx0}]
        set strip_y0 [expr {$cy - $w / 2.0 + $mos_strip_inset}]
        set bar_y0 [expr {$cy + $w / 2.0 + [lindex $mos_gate_bar 0]}]
        set bar_y1 [expr {$cy + $w / 2.0 + [lindex $mos_gate_bar 1]}]
        set cell [mos_cell $row_type [dict get $row size]]
        set strips [mos_strips [dict get $row size]]
        set position 0
        foreach unit $units {
            set side [expr {2 * $position < [llength $units] ? 0 : "end"}]
            incr position
            mos_place $cell $x $cy
            if {$unit eq "D"} {
                set nets [list $row_dummy $row_dummy $row_dummy]
            } else {
                set nets [dict get $groups $unit]
            }
            lassign $nets outer inner gate

            # Strips down to their tracks
            set k 0
            foreach sx $strips {
                set net [expr {$k % 2 ? $inner : $outer}]
                set track [lindex [dict get $tracks $net] $side]
                rect m1 [expr {$x + $sx - $s}] [expr {$track - 0.17}] [expr {$x + $sx + $s}] $strip_y0
                centred via1 [expr {$x + $sx}] $track 0.20 0.20
                incr k
            }

            # Gate bar over every finger, up to its track
            set first [expr {$x + [lindex $strips 0]}]
            set last [expr {$x + [lindex $strips end]}]
            rect m1 [expr {$first + 0.25}] $bar_y0 [expr {$last - 0.25}] $bar_y1
            set gx [expr {$x + ([lindex $strips 0] + [lindex $strips 1]) / 2.0}]
            set track [dict get $gate_tracks $gate]
            rect m1 [expr {$gx - 0.17}] $bar_y0 [expr {$gx + 0.17}] [expr {$track + 0.17}]
            centred via1 $gx $track 0.20 0.20
            set x [expr {$x + $unit_width + $unit_gap}]
        }
        incr index
    }
    set top [expr {$index * $pitch}]

    # Columns joining each net's tracks, every column over the whole height, so that no net's
    # column is longer than another's
    set extents [dict create]
    set all [concat {*}[dict values $spans]]
    set low [expr {[tcl::mathfunc::min {*}$all] - $half - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$all] + $half + 0.2}]
    dict for {net ys} $spans {
        set cx [dict get $columns $net]
        set w [expr {$mos_column_width / 2.0}]
        rect m3 [expr {$cx - $w}] $low [expr {$cx + $w}] $high
        foreach ty $ys {
            centred via2 $cx $ty 0.20 0.20
        }
        dict set extents $net [list $low $high [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
    }
    return [dict create box [list $left 0.0 $width $top] columns $columns extents $extents plan $plan pitch $pitch centre $centre]
}

# Common-centroid rows from unit counts per group: each row holds the same share of every group
# and reads the same from both ends, and the rows take turns at the order of the groups
proc bedtrim::mos_pattern {counts rows} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "mos_pattern: the row count must be a whole number of at least 1, not '$rows'"
    }
    if {![llength $counts] || [llength $counts] % 2} {
        error "mos_pattern: counts must be pairs of a group and a unit count, not '$counts'"
    }
    set halves {}
    set middle {}
    dict for {group count} $counts {
        if {![string is integer -strict $count] || $count < 1 || $count % $rows} {
            error "mos_pattern: group $group has '$count' units, which $rows rows cannot share evenly"
        }
        set share [expr {$count / $rows}]
        if {$share % 2} {
            lappend middle $group
        }
        lappend halves $group [expr {$share / 2}] 0
    }
    if {[llength $middle] > 1} {
        error "mos_pattern: groups [join $middle {, }] have odd shares of a row, and only one can take its middle"
    }

    # Deal one half row, the group furthest behind first
    set half {}
    set total 0
    foreach {group wanted had} $halves {
        incr total $wanted
    }
    for {set index 0} {$index < $total} {incr index} {
        set group [most_behind $halves]
        lappend half $group
        set position [expr {[lsearch -exact $halves $group] + 2}]
        lset halves $position [expr {[lindex $halves $position] + 1}]
    }

    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        set turned $half
        if {[llength $half]} {
            set turn [expr {$row % [llength $half]}]
            set turned [concat [lrange $half $turn end] [lrange $half 0 [expr {$turn - 1}]]]
        }
        lappend pattern [concat $turned $middle [lreverse $turned]]
    }
    return $pattern
}

# Array rows with a dummy at both ends of every row
proc bedtrim::mos_rows {size pattern} {
    set rows {}
    foreach units $pattern {
        lappend rows [list $size [concat D $units D]]
    }
    return $rows
}

# Ring around an array, its well, and the ring's net joined to its column
proc bedtrim::mos_enclose {array kind net} {
    variable mos_ring_clearance
    variable mos_column_width
    lassign [dict get $array box] x0 y0 x1 y1
    set c $mos_ring_clearance
    set inner [list [expr {$x0 - $c}] [expr {$y0 - $c}] [expr {$x1 + $c}] [expr {$y1 + $c}]]
    set outer [tap_ring {*}$inner $kind]

    # Take the ring's net down its column to the ring's lower side
    set cx [dict get $array columns $net]
    set ring_y [expr {[lindex $inner 1] - 0.2}]
    set w [expr {$mos_column_width / 2.0}]
    rect m3 [expr {$cx - $w}] [expr {$ring_y - 0.17}] [expr {$cx + $w}] [expr {$y0 + 0.5}]
    via_stack $cx $ring_y m3
    return $outer
}

# Label every net on its column at the mean height of its tracks, where a net with one track in
# each of two mirrored rows sees both rows alike
proc bedtrim::mos_ports {array} {
    variable mos_column_width
    set w [expr {$mos_column_width / 2.0}]
    set ports {}
    dict for {net cx} [dict get $array columns] {
        lassign [dict get $array extents $net] low high mean
        pin $net m3 [expr {$cx - $w}] [expr {$mean - 0.15}] [expr {$cx + $w}] [expr {$mean + 0.15}]
        lappend ports $net
    }
    return $ports
}

# Draw a planned array in its ring, and return its ports
proc bedtrim::mos_draw {plan} {
    set options [dict filter $plan key column_pitch column_order unit_gap track_width track_pitch]
    set array [mos_array [dict get $plan type] [dict get $plan rows] [dict get $plan groups] [dict get $plan dummy] $options]
    mos_enclose $array [dict get $plan ring] [dict get $plan dummy]
    return [mos_ports $array]
}

# Netlist lines of a planned array, one kit device a unit, and its ports in column order, the
# order in which the drawn cell labels them.
# A unit of nf fingers is one device of nf gates and nf times the finger width.
proc bedtrim::mos_netlist {plan} {
    variable mos_devices
    set type [dict get $plan type]
    set dummy [dict get $plan dummy]
    set groups [dict get $plan groups]
    set rows [mos_plan $type [dict get $plan rows] $groups $dummy]
    set lines {}
    set index 0
    foreach row $rows {
        lassign [dict get $row size] w l nf
        set width [format %g [expr {$w * $nf}]]
        set row_dummy [dict get $row dummy]
        foreach unit [dict get $row units] {
            incr index
            if {$unit eq "D"} {
                set nets [list $row_dummy $row_dummy $row_dummy]
            } else {
                set nets [dict get $groups $unit]
            }
            lassign $nets outer inner gate
            lappend lines "X${unit}_$index $inner $gate $outer $row_dummy [dict get $mos_devices [dict get $row type]] w=${width}e-6 l=${l}e-6 ng=$nf"
        }
    }
    set ports [mos_nets $rows]
    if {[dict exists $plan column_order]} {
        set ports [dict get $plan column_order]
    }
    return [dict create ports $ports lines $lines]
}
