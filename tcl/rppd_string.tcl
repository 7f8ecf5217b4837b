# Segmented rppd string

namespace eval bedtrim {
    # default unit size in um, and the kit's least rppd w and l
    variable rppd_size {2 2}
    variable rppd_least 0.5

    # 0.5 um between SalBlock edges side by side (Sal.b is 0.42), and EXTBlock
    # abutting from row to row, because a gap under 0.31 um breaks EXTB.b
    variable rppd_salblock 0.20
    variable rppd_extblock 0.61
    variable rppd_spacing 0.50

    # groups in string order, and the one that carries the trim taps
    variable rppd_groups {R1 R2A R2B R3 F}
    variable rppd_tap_group R3

    # links between runs, metal2 down to metal3 tracks above and below the array
    variable link_width 0.28
    variable link_pad 0.40
    variable link_track_width 0.30
    variable link_track_pitch 0.70
    variable link_band_gap 0.70
    variable dummy_strip 0.50
    variable rppd_ring_clearance 1.00
}

# Round a length in um to whole nm
proc bedtrim::rppd_nm {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

# Geometry of a unit segment of w by l um, in um from the body's lower left corner
proc bedtrim::rppd_unit {{size {}}} {
    variable rppd_size
    variable rppd_least
    variable rppd_salblock
    variable rppd_extblock
    variable rppd_spacing
    if {$size eq {}} {
        set size $rppd_size
    }

    # Refuse a size off the 10 nm grid, because the kit's PCell then draws a broken device
    if {[catch {llength $size} count] || $count != 2} {
        error "rppd_unit: the segment size must be a width and a length in um, not '$size'"
    }
    foreach value $size {
        if {![string is double -strict $value] || $value < $rppd_least - 1e-9
                || abs($value * 100 - round($value * 100)) > 1e-6} {
            error "rppd_unit: w and l must be multiples of 0.01 um of at least $rppd_least um, not '$size'"
        }
    }
    lassign [lmap value $size {rppd_nm $value}] w l

    # Name each unit after its size (w 0.5 um and l 2 um give rppd_unit_w0p5_l2)
    set cell [string map {. p} [format "rppd_unit_w%g_l%g" $w $l]]
    set pitch [list [rppd_nm [expr {$w + 2 * $rppd_salblock + $rppd_spacing}]] [rppd_nm [expr {$l + 2 * $rppd_extblock}]]]

    # Metal1 pads 0.3 um tall, 0.02 um inside the body's sides and 0.13 um beyond its ends
    set inner [rppd_nm [expr {$w - 0.02}]]
    set bottom_pad [list 0.02 -0.43 $inner -0.13]
    set top_pad [list 0.02 [rppd_nm [expr {$l + 0.13}]] $inner [rppd_nm [expr {$l + 0.43}]]]
    set extent [list -$rppd_salblock -$rppd_extblock [rppd_nm [expr {$w + $rppd_salblock}]] [rppd_nm [expr {$l + $rppd_extblock}]]]
    return [dict create cell $cell w $w l $l pitch $pitch bottom_pad $bottom_pad top_pad $top_pad extent $extent]
}

# Unit segment GDS written by layout/rppd_unit.py
proc bedtrim::rppd_library {folder {size {}}} {
    set cell [dict get [rppd_unit $size] cell]
    set path [file join $folder $cell.gds]
    if {![file readable $path]} {
        error "rppd_library: cannot read $path, build it with make $path"
    }
    return $path
}

# Check the groups and the tap count
proc bedtrim::rppd_check {groups taps} {
    variable rppd_groups
    variable rppd_tap_group
    if {[catch {llength $groups} size] || $size == 0 || $size % 2} {
        error "rppd_plan: groups must be pairs of a name and a segment count, not '$groups'"
    }
    set seen {}
    set odd {}
    foreach {name count} $groups {
        if {$name ni $rppd_groups} {
            error "rppd_plan: unknown group '$name', the groups are [join $rppd_groups {, }]"
        }
        if {$name in $seen} {
            error "rppd_plan: group $name is given twice"
        }
        lappend seen $name
        if {![string is integer -strict $count] || $count < 1} {
            error "rppd_plan: group $name must have a whole number of at least 1 segment, not '$count'"
        }
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {[llength $odd] > 1} {
        error "rppd_plan: groups [join $odd {, }] have odd counts, and only one group can hold the centre segment"
    }
    if {![string is integer -strict $taps] || $taps < 0} {
        error "rppd_plan: the tap count must be a whole number, not '$taps'"
    }
    if {![dict exists $groups $rppd_tap_group]} {
        if {$taps != 0} {
            error "rppd_plan: $taps taps are asked for, and there is no $rppd_tap_group group to carry them"
        }
        return
    }
    set count [dict get $groups $rppd_tap_group]
    if {$taps < 1 || $taps > $count} {
        error "rppd_plan: $rppd_tap_group has $count segments, so it takes 1 to $count taps, not $taps"
    }
}

# Columns that each group needs at a given row count
proc bedtrim::rppd_shape {groups rows} {
    set shape [dict create left 0 centre {} groups {}]
    foreach {name count} $groups {
        set middle 0
        if {$count % 2} {
            # Make the centre run long enough that the rest fills whole column pairs if it can
            set middle [expr {$count % (2 * $rows)}]
            if {$middle > $rows} {
                set middle $rows
            }
            dict set shape centre $name
        }
        set pairs [expr {($count - $middle) / 2}]
        set full [expr {$pairs / $rows}]
        set part [expr {$pairs % $rows}]
        set columns [expr {$full + ($part > 0)}]
        dict set shape groups $name [dict create middle $middle full $full part $part columns $columns]
        dict incr shape left $columns
    }
    set core [expr {2 * [dict get $shape left] + ([dict get $shape centre] ne {})}]
    dict set shape columns [expr {$core + 2}]
    return $shape
}

# Pick the row count that wastes the fewest sites on a roughly square array
proc bedtrim::rppd_rows {groups pitch} {
    lassign $pitch px py
    set total 0
    set odd 0
    foreach {name count} $groups {
        incr total $count
        incr odd [expr {$count % 2}]
    }
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        # A centre segment needs an odd row count
        if {$odd && $rows % 2 == 0} {
            continue
        }
        set columns [dict get [rppd_shape $groups $rows] columns]
        set sites [expr {$rows * $columns}]
        set skew [expr {abs(log(($columns * $px) / ($rows * $py)))}]
        set square [expr {$skew <= log(2.0) + 1e-9}]
        set key [list [expr {!$square}] [expr {$square ? $sites : 0}] $skew]
        if {$best eq {} || [rppd_key_less $key $best_key]} {
            set best $rows
            set best_key $key
        }
    }
    return $best
}

# Compare two sort keys field by field
proc bedtrim::rppd_key_less {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-12} {
            return 1
        }
        if {$x > $y + 1e-12} {
            return 0
        }
    }
    return 0
}

# Place the segments of every group in point-symmetric runs, one group a column
proc bedtrim::rppd_plan {groups taps {size {}}} {
    variable rppd_tap_group
    rppd_check $groups $taps
    set unit [rppd_unit $size]
    set pitch [dict get $unit pitch]
    set rows [rppd_rows $groups $pitch]
    set shape [rppd_shape $groups $rows]
    set left [dict get $shape left]
    set columns [dict get $shape columns]
    set core [expr {$columns - 2}]

    # Deal the left half's columns from the centre outward, so every group spreads over the width
    set given [dict create]
    foreach {name count} $groups {
        dict set given $name {}
    }
    for {set p [expr {$left - 1}]} {$p >= 0} {incr p -1} {
        set shares {}
        foreach {name count} $groups {
            lappend shares $name [dict get $shape groups $name columns] [llength [dict get $given $name]]
        }
        dict lappend given [most_behind $shares] $p
    }

    # Fill each column with one run, the rest with dummies
    set owner [dict create]
    foreach {name count} $groups {
        set entry [dict get $shape groups $name]
        set part [dict get $entry part]
        foreach p [dict get $given $name] {
            # The outermost column of a group takes the part that does not fill a column
            set length $rows
            if {$part > 0 && $p == [lindex [dict get $given $name] end]} {
                set length $part
            }
            set mirror [expr {$core - 1 - $p}]
            dict set owner [expr {$p + 1}] [list $name 0 [expr {$length - 1}]]
            dict set owner [expr {$mirror + 1}] [list $name [expr {$rows - $length}] [expr {$rows - 1}]]
        }
        set middle [dict get $entry middle]
        if {$middle > 0} {
            set first [expr {($rows - $middle) / 2}]
            dict set owner [expr {$left + 1}] [list $name $first [expr {$first + $middle - 1}]]
        }
    }

    # Chain each group's runs left to right, up and down in turn
    set runs {}
    set segment [dict create]
    foreach {name count} $groups {
        set placed 0
        set index 0
        foreach col [lsort -integer [dict keys $owner]] {
            lassign [dict get $owner $col] group first last
            if {$group ne $name} {
                continue
            }
            incr index
            set direction [expr {$index % 2 ? "up" : "down"}]
            lappend runs [list $name $col $first $last $direction [expr {$placed + 1}]]
            set length [expr {$last - $first + 1}]
            for {set k 0} {$k < $length} {incr k} {
                set row [expr {$direction eq "up" ? $first + $k : $last - $k}]
                dict set segment $row,$col [list $name [expr {$placed + $k + 1}]]
            }
            incr placed $length
        }
        if {$placed != $count} {
            error "rppd_plan: placed $placed of the $count segments of $name"
        }
    }

    # List every site, dummies included
    set sites {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $columns} {incr col} {
            if {[dict exists $segment $row,$col]} {
                lappend sites [list $row $col {*}[dict get $segment $row,$col]]
            } else {
                lappend sites [list $row $col dummy 0]
            }
        }
    }

    # Ports, the ends of each group and the taps of the trim group
    set ports {}
    foreach {name count} $groups {
        lappend ports ${name}_0
        if {$name eq $rppd_tap_group} {
            for {set node [expr {$count - $taps + 1}]} {$node <= $count} {incr node} {
                lappend ports ${name}_$node
            }
        } else {
            lappend ports ${name}_$count
        }
    }
    lappend ports VSS

    set plan [dict create groups $groups taps $taps unit $unit rows $rows columns $columns \
                  pitch $pitch sites $sites runs $runs ports $ports]
    dict set plan links [rppd_links $plan]
    return $plan
}

# Links between consecutive runs of a group, with their band and track
proc bedtrim::rppd_links {plan} {
    set previous {}
    set links {}
    foreach run [dict get $plan runs] {
        lassign $run name col first last direction start
        if {$previous ne {} && [lindex $previous 0] eq $name} {
            lassign $previous - from - - from_direction
            set band [expr {$from_direction eq "up" ? "top" : "bottom"}]
            lappend links [list $name [expr {$start - 1}] $band $from $col]
        }
        set previous $run
    }

    # Give each link the lowest track free over its span
    set result {}
    foreach band {bottom top} {
        set used {}
        foreach link [lsort -integer -index 3 [lsearch -all -inline -index 2 $links $band]] {
            lassign $link - - - from to
            set track 0
            while {1} {
                set clash 0
                foreach taken $used {
                    lassign $taken t a b
                    if {$t == $track && $from <= $b && $to >= $a} {
                        set clash 1
                        break
                    }
                }
                if {!$clash} {
                    break
                }
                incr track
            }
            lappend used [list $track $from $to]
            lappend result [concat $link $track]
        }
    }
    return $result
}

# Centroid of each group in um, with the array's centre
proc bedtrim::rppd_centroids {plan {pitch {}}} {
    if {$pitch eq {}} {
        set pitch [dict get $plan pitch]
    }
    lassign $pitch px py
    set result [group_centroids [dict get $plan sites] $px $py]
    set cx [expr {([dict get $plan columns] - 1) / 2.0 * $px}]
    set cy [expr {([dict get $plan rows] - 1) / 2.0 * $py}]
    dict set result centre [list 0 $cx $cy]
    return $result
}

# Where each node of a group lies: a strap between rows, a link or an end of the string
proc bedtrim::rppd_node {plan name node} {
    foreach run [dict get $plan runs] {
        lassign $run group col first last direction start
        if {$group ne $name} {
            continue
        }
        set length [expr {$last - $first + 1}]
        set end [expr {$start + $length - 1}]
        if {$node < $start - 1 || $node > $end} {
            continue
        }
        if {$node == $start - 1} {
            set side [expr {$direction eq "up" ? "bottom" : "top"}]
            return [list end $col $side]
        }
        if {$node == $end} {
            set side [expr {$direction eq "up" ? "top" : "bottom"}]
            return [list end $col $side]
        }

        # The strap above or below the node's segment, in drawn rows
        set k [expr {$node - $start + 1}]
        if {$direction eq "up"} {
            return [list strap $col [expr {$first + $k - 1}]]
        }
        return [list strap $col [expr {$last - $k}]]
    }
    error "rppd_node: group $name has no node $node"
}

# Draw the string into the edit cell, guard ring and links included
proc bedtrim::rppd_string {groups taps {size {}}} {
    variable link_width
    variable link_pad
    variable link_track_width
    variable link_track_pitch
    variable link_band_gap
    variable dummy_strip
    variable rppd_ring_clearance

    set plan [rppd_plan $groups $taps $size]
    set unit [dict get $plan unit]
    lassign [dict get $plan pitch] px py
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set rppd_bottom_pad [dict get $unit bottom_pad]
    set rppd_top_pad [dict get $unit top_pad]
    lassign [dict get $unit extent] ex0 ey0 ex1 ey1
    set half [expr {[dict get $unit w] / 2.0}]

    # Keep each dummy's strip within its pads on a narrow unit
    set strip [expr {min($dummy_strip, [lindex $rppd_bottom_pad 2] - [lindex $rppd_bottom_pad 0])}]

    # Place the segments
    foreach site [dict get $plan sites] {
        lassign $site row col
        set x [expr {$col * $px}]
        set y [expr {$row * $py}]
        box_um $x $y $x $y
        ::magic::getcell [dict get $unit cell] child 0 0
    }

    # Bands of link tracks above and below the array
    set tracks [dict create bottom 0 top 0]
    foreach link [dict get $plan links] {
        set band [lindex $link 2]
        dict set tracks $band [expr {max([dict get $tracks $band], [lindex $link 5] + 1)}]
    }
    set array_bottom $ey0
    set array_top [expr {($rows - 1) * $py + $ey1}]
    set track_y [dict create]
    set port_y [dict create]
    foreach band {bottom top} sign {-1 1} edge [list $array_bottom $array_top] {
        set first [expr {$edge + $sign * $link_band_gap}]
        dict set track_y $band [list $first $sign]
        dict set port_y $band [expr {$first + $sign * [dict get $tracks $band] * $link_track_pitch}]
    }

    # Guard ring around the array and both bands
    set inner [list [expr {$ex0 - $rppd_ring_clearance}] \
                   [expr {[dict get $port_y bottom] - $link_pad / 2.0 - $rppd_ring_clearance}] \
                   [expr {($columns - 1) * $px + $ex1 + $rppd_ring_clearance}] \
                   [expr {[dict get $port_y top] + $link_pad / 2.0 + $rppd_ring_clearance}]]
    tap_ring {*}$inner
    set ring_bottom [expr {[lindex $inner 1] - 0.2}]
    set ring_top [expr {[lindex $inner 3] + 0.2}]

    # Join the rows of every run
    foreach site [dict get $plan sites] {
        lassign $site row col group
        if {$group eq "dummy" || $row == $rows - 1} {
            continue
        }
        set above [lindex [dict get $plan sites] [expr {($row + 1) * $columns + $col}] 2]
        if {$above ne $group || ![rppd_joined $plan $row $col]} {
            continue
        }
        set x [expr {$col * $px}]
        rect m1 [expr {$x + [lindex $rppd_top_pad 0]}] [expr {$row * $py + [lindex $rppd_top_pad 1]}] \
                [expr {$x + [lindex $rppd_top_pad 2]}] [expr {($row + 1) * $py + [lindex $rppd_bottom_pad 3]}]
    }

    # Short every dummy run and tie it to the ring
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$col * $px + [lindex $rppd_bottom_pad 0]}]
        foreach run [rppd_dummy_runs $plan $col] {
            lassign $run first last
            set y0 [expr {$first * $py + [lindex $rppd_bottom_pad 1]}]
            set y1 [expr {$last * $py + [lindex $rppd_top_pad 3]}]
            if {$first == 0} {
                set y0 $ring_bottom
            }
            if {$last == $rows - 1} {
                set y1 $ring_top
            }
            rect m1 $x $y0 [expr {$x + $strip}] $y1
        }
    }

    # Run every end of every run to its band
    set ends [dict create]
    foreach run [dict get $plan runs] {
        lassign $run name col first last
        set xc [expr {$col * $px + $half}]
        set yb [expr {$first * $py + ([lindex $rppd_bottom_pad 1] + [lindex $rppd_bottom_pad 3]) / 2.0}]
        set yt [expr {$last * $py + ([lindex $rppd_top_pad 1] + [lindex $rppd_top_pad 3]) / 2.0}]
        dict set ends $col,bottom [list $xc $yb]
        dict set ends $col,top [list $xc $yt]
        foreach y [list $yb $yt] {
            centred via1 $xc $y 0.20 0.20
            centred m2 $xc $y $link_pad $link_pad
        }
    }

    # Links on metal3 tracks
    foreach link [dict get $plan links] {
        lassign $link name node band from to track
        lassign [dict get $track_y $band] first sign
        set y [expr {$first + $sign * $track * $link_track_pitch}]
        set xs {}
        foreach col [list $from $to] {
            lassign [dict get $ends $col,$band] xc ye
            rect m2 [expr {$xc - $link_width / 2.0}] [expr {min($y, $ye)}] [expr {$xc + $link_width / 2.0}] [expr {max($y, $ye)}]
            centred m2 $xc $y $link_pad $link_pad
            centred via2 $xc $y 0.20 0.20
            centred m3 $xc $y $link_pad $link_pad
            lappend xs $xc
        }
        rect m3 [lindex $xs 0] [expr {$y - $link_track_width / 2.0}] [lindex $xs 1] [expr {$y + $link_track_width / 2.0}]
    }

    # Bring the ends of each group to the outer edge of its band
    foreach {name count} $groups {
        foreach node [list 0 $count] {
            lassign [rppd_node $plan $name $node] - col band
            lassign [dict get $ends $col,$band] xc ye
            set y [dict get $port_y $band]
            rect m2 [expr {$xc - $link_width / 2.0}] [expr {min($y, $ye)}] [expr {$xc + $link_width / 2.0}] [expr {max($y, $ye)}]
            centred m2 $xc $y $link_pad $link_pad
        }
    }

    # Label every port on metal
    foreach port [lrange [dict get $plan ports] 0 end-1] {
        regexp {^(.*)_(\d+)$} $port -> name node
        set where [rppd_node $plan $name $node]
        lassign $where kind col
        set x [expr {$col * $px}]
        if {$kind eq "strap"} {
            set row [lindex $where 2]
            pin $port m1 [expr {$x + $half / 2.0}] [expr {$row * $py + [lindex $rppd_top_pad 3]}] \
                         [expr {$x + 3.0 * $half / 2.0}] [expr {($row + 1) * $py + [lindex $rppd_bottom_pad 1]}]
            continue
        }
        set band [lindex $where 2]
        lassign [dict get $ends $col,$band] xc ye
        if {$node == 0 || $node == [dict get $groups $name]} {
            set y [dict get $port_y $band]
        } else {
            set y $ye
        }
        pin $port m2 [expr {$xc - $link_width / 2.0}] [expr {$y - $link_width / 2.0}] \
                     [expr {$xc + $link_width / 2.0}] [expr {$y + $link_width / 2.0}]
    }
    ring_port $inner
    return $plan
}

# Test whether two vertically neighbouring sites are consecutive segments of one run
proc bedtrim::rppd_joined {plan row col} {
    foreach run [dict get $plan runs] {
        lassign $run name c first last
        if {$c == $col && $row >= $first && $row < $last} {
            return 1
        }
    }
    return 0
}

# Rows of the dummy runs in one column
proc bedtrim::rppd_dummy_runs {plan col} {
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set sites [dict get $plan sites]
    set runs {}
    set first {}
    for {set row 0} {$row <= $rows} {incr row} {
        set dummy [expr {$row < $rows && [lindex $sites [expr {$row * $columns + $col}] 2] eq "dummy"}]
        if {$dummy && $first eq {}} {
            set first $row
        } elseif {!$dummy && $first ne {}} {
            lappend runs [list $first [expr {$row - 1}]]
            set first {}
        }
    }
    return $runs
}
