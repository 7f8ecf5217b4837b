# npn13G2 common-centroid array

namespace eval bedtrim {
    # kit unit cell, terminals relative to the emitter centre (um)
    variable npn_cell npn13G2
    variable npn_collector_y 1.13
    variable npn_base_y -1.14
    variable npn_collector_pad {-0.925 1.01 0.925 1.25}
    variable npn_base_pad {-0.975 -1.26 0.975 -1.02}
    variable npn_extent {-3.35 -3.33 3.35 3.78}
    variable npn_active_y {-3.13 3.58}
    variable npn_min_pitch {7.2 7.6}

    # routing tracks on metal3 over each column
    variable track_first 1.35
    variable track_pitch 0.45
    variable track_width 0.24
    variable bus_pitch 0.60
    variable bus_width 0.30
}

# Check a count argument
proc bedtrim::whole_count {what value minimum {caller npn_plan}} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$caller: $what must be a whole number of at least $minimum, not '$value'"
    }
}

# Place M and M N units on a square grid in mirror pairs about the centre
proc bedtrim::npn_plan {m n {switched {}}} {
    whole_count M $m 1
    whole_count N $n 1
    set taken 0
    set index 0
    foreach size $switched {
        incr index
        whole_count "switched group $index" $size 2
        if {$size % 2} {
            error "npn_plan: switched group $index has $size units, and a switched group must be whole mirror pairs"
        }
        incr taken $size
    }
    set q2 [expr {$m * $n - $taken}]
    if {$q2 < 1} {
        error "npn_plan: the switched groups take $taken of the $m x $n Q2 units and leave no fixed part"
    }

    # Fit the core exactly on a square
    set total [expr {$m * (1 + $n)}]
    set side [expr {int(round(sqrt($total)))}]
    if {$side * $side != $total} {
        error "npn_plan: N = $n does not fit the grid, M (1 + N) = $total units is not a square"
    }

    # List the groups, Q1 and the fixed part of Q2 first
    set groups [list q1 $m q2 $q2]
    set index 0
    foreach size $switched {
        incr index
        lappend groups s$index $size
    }

    # Give the centre unit to the one group of odd size
    set odd {}
    foreach {name size} $groups {
        if {$size % 2} {
            lappend odd $name
        }
    }
    set centre_free [expr {$side % 2}]
    if {[llength $odd] > $centre_free} {
        error "npn_plan: groups [join $odd {, }] have odd sizes, and only a group holding the centre may"
    }

    # Order the mirror pairs by distance from the centre, then by angle
    set pairs {}
    for {set row 0} {$row < $side} {incr row} {
        for {set col 0} {$col < $side} {incr col} {
            set mrow [expr {$side - 1 - $row}]
            set mcol [expr {$side - 1 - $col}]
            if {$row > $mrow || ($row == $mrow && $col >= $mcol)} {
                continue
            }
            set dx [expr {2 * $col - ($side - 1)}]
            set dy [expr {2 * $row - ($side - 1)}]
            set angle [expr {atan2($dy, $dx)}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $angle $row $col $mrow $mcol]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -integer -index 0 $pairs]

    # Deal the pairs out so that each group spreads over every radius
    set owner [dict create]
    set need [dict create]
    set have [dict create]
    foreach {name size} $groups {
        dict set need $name [expr {$size / 2}]
        dict set have $name 0
    }
    if {[llength $odd]} {
        set middle [expr {($side - 1) / 2}]
        dict set owner $middle,$middle [lindex $odd 0]
    }
    foreach pair $pairs {
        lassign $pair - - row col mrow mcol
        set shares {}
        foreach {name size} $groups {
            lappend shares $name [dict get $need $name] [dict get $have $name]
        }
        set best [most_behind $shares]
        dict incr have $best
        dict set owner $row,$col $best
        dict set owner $mrow,$mcol $best
    }

    # Ring the core with dummies
    set grid [expr {$side + 2}]
    set units {}
    for {set row 0} {$row < $grid} {incr row} {
        for {set col 0} {$col < $grid} {incr col} {
            set key [expr {$row - 1}],[expr {$col - 1}]
            if {[dict exists $owner $key]} {
                lappend units [list $row $col [dict get $owner $key]]
            } else {
                lappend units [list $row $col dummy]
            }
        }
    }
    return [dict create m $m n $n side $side grid $grid groups $groups units $units]
}

# Terminal nets of each group: collector, base, emitter, substrate
proc bedtrim::npn_nets {group} {
    switch -glob -- $group {
        q1 {return {C1 B1 E VSS}}
        q2 {return {C2 B2 E VSS}}
        s[0-9]* {return [list C2 BS[string range $group 1 end] E VSS]}
        dummy {return {VSS VSS VSS VSS}}
    }
    error "npn_nets: unknown group '$group'"
}

# Ports of an array cell in schematic order
proc bedtrim::npn_ports {plan} {
    set ports {C1 B1 C2 B2}
    foreach {name size} [dict get $plan groups] {
        if {[string match s* $name]} {
            lappend ports B[string toupper $name]
        }
    }
    return [concat $ports E VSS]
}

# Unit pitch that leaves room for every column track
proc bedtrim::npn_pitch {plan} {
    variable npn_min_pitch
    variable track_first
    variable track_pitch
    variable track_width
    set tracks [expr {[llength [npn_ports $plan]] - 2}]
    set per_side [expr {($tracks + 1) / 2}]
    set reach [expr {$track_first + ($per_side - 1) * $track_pitch + $track_width / 2.0}]
    set x [on_grid_up [expr {max([lindex $npn_min_pitch 0], 2 * $reach + 0.25)}]]
    return [list $x [lindex $npn_min_pitch 1]]
}

# Track offset of a collector or base net from the column centre
proc bedtrim::npn_track_offset {plan net} {
    variable track_first
    variable track_pitch
    set nets [lrange [npn_ports $plan] 0 end-2]
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "npn_track_offset: no track for net '$net'"
    }
    set slot [expr {$index / 2}]
    set sign [expr {$index % 2 ? -1 : 1}]
    return [expr {$sign * ($track_first + $slot * $track_pitch)}]
}

# Centroid of each group in um, with the array's centre
proc bedtrim::npn_centroids {plan {pitch {}}} {
    if {$pitch eq {}} {
        set pitch [npn_pitch $plan]
    }
    lassign $pitch px py
    set result [group_centroids [dict get $plan units] $px $py]
    set middle [expr {([dict get $plan grid] - 1) / 2.0}]
    dict set result centre [list 0 [expr {$middle * $px}] [expr {$middle * $py}]]
    return $result
}

# Draw the array into the edit cell, guard ring and buses included
proc bedtrim::npn_array {m n {switched {}}} {
    variable npn_cell
    variable npn_collector_y
    variable npn_base_y
    variable npn_collector_pad
    variable npn_base_pad
    variable track_width
    variable bus_pitch
    variable bus_width

    set plan [npn_plan $m $n $switched]
    lassign [npn_pitch $plan] px py
    set grid [dict get $plan grid]
    set ports [npn_ports $plan]
    set column_nets [lrange $ports 0 end-2]

    # Place the units
    foreach unit [dict get $plan units] {
        lassign $unit row col group
        set x [expr {$col * $px}]
        set y [expr {$row * $py}]
        box_um $x $y $x $y
        ::magic::getcell $npn_cell child 0 0
    }

    # Array outline and ring
    lassign [npn_outline $plan] ax0 ay0 ax1 ay1
    set ring [tap_ring $ax0 $ay0 $ax1 $ay1]
    set ring_mid_x0 [expr {$ax0 - 0.2}]
    set ring_mid_x1 [expr {$ax1 + 0.2}]
    set ring_mid_y0 [expr {$ay0 - 0.2}]
    set ring_mid_y1 [expr {$ay1 + 0.2}]

    # Tie the substrate between every pair of rows, so that no collector is far from a contacted tap (LU.b)
    substrate_ties $plan $py $ax0 $ax1

    # Bus band above the ring, one metal2 line a net
    set bus_nets [concat E $column_nets]
    set bus_y [dict create]
    set y [expr {[lindex $ring 3] + 1.0}]
    foreach net $bus_nets {
        dict set bus_y $net $y
        set y [expr {$y + $bus_pitch}]
    }
    set bx0 [expr {[lindex $ring 0]}]
    set bx1 [expr {[lindex $ring 2]}]
    foreach net $bus_nets {
        set yb [dict get $bus_y $net]
        rect m2 $bx0 [expr {$yb - $bus_width / 2.0}] $bx1 [expr {$yb + $bus_width / 2.0}]
        pin $net m2 $bx0 [expr {$yb - $bus_width / 2.0}] [expr {$bx0 + 0.4}] [expr {$yb + $bus_width / 2.0}]
    }

    # Run the metal3 tracks up every column that holds a real unit
    set bottom [expr {$py + $npn_base_y - 0.4}]
    for {set col 1} {$col < $grid - 1} {incr col} {
        set xc [expr {$col * $px}]
        foreach net $bus_nets {
            if {$net eq "E"} {
                set xt $xc
            } else {
                set xt [expr {$xc + [npn_track_offset $plan $net]}]
            }
            set yb [dict get $bus_y $net]
            rect m3 [expr {$xt - $track_width / 2.0}] $bottom [expr {$xt + $track_width / 2.0}] [expr {$yb + 0.17}]
            centred via2 $xt $yb 0.20 0.20
        }
    }

    # Connect each unit
    foreach unit [dict get $plan units] {
        lassign $unit row col group
        set x [expr {$col * $px}]
        set y [expr {$row * $py}]
        if {$group eq "dummy"} {
            # Short the dummy's terminals and tie them to the ring
            rect m1 [expr {$x - 0.3}] [expr {$y + [lindex $npn_base_pad 1]}] [expr {$x + 0.3}] [expr {$y + [lindex $npn_collector_pad 3]}]
            if {$row == $grid - 1} {
                rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ring_mid_y1
            } elseif {$row == 0} {
                rect m1 [expr {$x - 0.3}] $ring_mid_y0 [expr {$x + 0.3}] $y
            } elseif {$col == 0} {
                rect m1 $ring_mid_x0 [expr {$y - 0.2}] $x [expr {$y + 0.2}]
            } else {
                rect m1 $x [expr {$y - 0.2}] $ring_mid_x1 [expr {$y + 0.2}]
            }
            continue
        }
        lassign [npn_nets $group] cnet bnet
        foreach net [list $cnet $bnet] ty [list $npn_collector_y $npn_base_y] pad [list $npn_collector_pad $npn_base_pad] {
            set xt [expr {$x + [npn_track_offset $plan $net]}]
            set yt [expr {$y + $ty}]
            set y0 [expr {$y + [lindex $pad 1]}]
            set y1 [expr {$y + [lindex $pad 3]}]
            if {$xt > $x} {
                rect m1 $x $y0 [expr {$xt + 0.17}] $y1
            } else {
                rect m1 [expr {$xt - 0.17}] $y0 $x $y1
            }
            via_stack $xt $yt m3
        }
        centred via2 $x $y 0.30 0.60
    }

    ring_port [npn_outline $plan]
    return $plan
}

# Area inside the guard ring
proc bedtrim::npn_outline {plan} {
    variable npn_extent
    lassign [npn_pitch $plan] px py
    set grid [dict get $plan grid]
    lassign $npn_extent ex0 ey0 ex1 ey1
    set clearance 0.60
    return [list [expr {$ex0 - $clearance}] [expr {$ey0 - $clearance}] \
                 [expr {($grid - 1) * $px + $ex1 + $clearance}] \
                 [expr {($grid - 1) * $py + $ey1 + $clearance}]]
}

# Contacted ptap strips in the gaps between rows, joined to the guard ring at both ends
proc bedtrim::substrate_ties {plan py x0 x1} {
    variable npn_active_y
    lassign $npn_active_y below above
    set grid [dict get $plan grid]

    # Keep 0.21 um of active spacing to the units on both sides (Act.b)
    set low [expr {$above + 0.21}]
    set high [expr {$py + $below - 0.21}]
    if {$high - $low < 0.30} {
        error "substrate_ties: the row gap leaves [format %.3f [expr {$high - $low}]] um for a tap, and a contacted tap needs 0.30 um"
    }
    set middle [expr {($low + $high) / 2.0}]
    for {set row 0} {$row < $grid - 1} {incr row} {
        set y [expr {$row * $py}]
        rect psd [expr {$x0 - 0.2}] [expr {$y + $low}] [expr {$x1 + 0.2}] [expr {$y + $high}]
        rect psc [expr {$x0 + 0.3}] [expr {$y + $middle - 0.08}] [expr {$x1 - 0.3}] [expr {$y + $middle + 0.08}]
        rect m1 [expr {$x0 - 0.35}] [expr {$y + $middle - 0.15}] [expr {$x1 + 0.35}] [expr {$y + $middle + 0.15}]
    }
}
