# Placement table of the npn array

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Count the units of each group
proc group_counts {plan} {
    set counts [dict create]
    foreach unit [dict get $plan units] {
        dict incr counts [lindex $unit 2]
    }
    return $counts
}

# List the groups whose centroid is off the centre, in grid steps
proc off_centre {plan} {
    set centroids [grid_centroids $plan]
    lassign [dict get $centroids centre] - cx cy
    set off {}
    dict for {group entry} $centroids {
        lassign $entry - x y
        if {$x != $cx || $y != $cy} {
            lappend off "$group at ($x, $y)"
        }
    }
    return $off
}

# List the units of a switched group whose mirror image is in another group
proc broken_pairs {plan} {
    set grid [dict get $plan grid]
    set owner [dict create]
    foreach unit [dict get $plan units] {
        lassign $unit row col group
        dict set owner $row,$col $group
    }
    set broken {}
    dict for {key group} $owner {
        if {![string match s* $group]} {
            continue
        }
        lassign [split $key ,] row col
        set mirror [expr {$grid - 1 - $row}],[expr {$grid - 1 - $col}]
        if {[dict get $owner $mirror] ne $group || $mirror eq $key} {
            lappend broken "$group at $key"
        }
    }
    return $broken
}

# List the units that break the dummy ring
proc ring_faults {plan} {
    set last [expr {[dict get $plan grid] - 1}]
    set faults {}
    foreach unit [dict get $plan units] {
        lassign $unit row col group
        set edge [expr {$row == 0 || $col == 0 || $row == $last || $col == $last}]
        if {$edge != ($group eq "dummy")} {
            lappend faults "$group at $row,$col"
        }
    }
    return $faults
}

# Every recipe of the library
foreach cell {npn_array_1x8 npn_array_4x32 npn_array_9x72 npn_array_14x182} {
    lassign [bedtrim::recipe $cell] - m n switched
    set plan [bedtrim::npn_plan $m $n $switched]

    test plan-centroid-$cell "every group of $cell has its centroid on the centre" {
        off_centre $plan
    } {}

    test plan-counts-$cell "$cell holds M, M N and a full dummy ring" {
        set counts [group_counts $plan]
        set q2 [dict get $counts q2]
        foreach {name size} [dict get $plan groups] {
            if {[string match s* $name]} {
                incr q2 [dict get $counts $name]
            }
        }
        list [dict get $counts q1] $q2 [dict get $counts dummy]
    } [list $m [expr {$m * $n}] [expr {4 * ([dict get $plan side] + 1)}]]

    test plan-ring-$cell "$cell has dummies on its edge and nowhere else" {
        ring_faults $plan
    } {}

    test plan-pairs-$cell "every switched unit of $cell has its mirror in the same group" {
        broken_pairs $plan
    } {}

    test plan-real-pitch-$cell "$cell centroids hold at the drawn pitch" {
        set centroids [bedtrim::npn_centroids $plan]
        lassign [dict get $centroids centre] - cx cy
        set off {}
        dict for {group entry} $centroids {
            lassign $entry - x y
            if {abs($x - $cx) > 1e-9 || abs($y - $cy) > 1e-9} {
                lappend off $group
            }
        }
        set off
    } {}
}

test plan-switched-count-9x72 {the 9:72 array has at least three switched pairs} {
    set plan [bedtrim::npn_plan {*}[lrange [bedtrim::recipe npn_array_9x72] 1 end]]
    expr {[llength [lsearch -all -glob [dict get $plan groups] s*]] >= 3}
} 1

# Switched groups of unequal size in both orders
test plan-unequal-small-first {groups of 2 and 4 units keep their sizes and centroids} {
    set plan [bedtrim::npn_plan 1 8 {2 4}]
    set counts [group_counts $plan]
    list [dict get $counts s1] [dict get $counts s2] [dict get $counts q2] [off_centre $plan] [broken_pairs $plan]
} {2 4 2 {} {}}

test plan-unequal-large-first {groups of 4 and 2 units keep their sizes and centroids} {
    set plan [bedtrim::npn_plan 1 8 {4 2}]
    set counts [group_counts $plan]
    list [dict get $counts s1] [dict get $counts s2] [dict get $counts q2] [off_centre $plan] [broken_pairs $plan]
} {4 2 2 {} {}}

test plan-unequal-mixed {groups of 6, 2 and 4 units on a 9 x 9 core keep their centroids} {
    set plan [bedtrim::npn_plan 9 8 {6 2 4}]
    set counts [group_counts $plan]
    list [dict get $counts s1] [dict get $counts s2] [dict get $counts s3] [off_centre $plan]
} {6 2 4 {}}

test plan-even-side {a 4 x 4 core with no centre unit keeps every centroid} {
    set plan [bedtrim::npn_plan 2 7]
    list [dict get $plan side] [off_centre $plan]
} {4 {}}

test plan-odd-q1-centre {an odd Q1 takes the centre unit} {
    set plan [bedtrim::npn_plan 3 2]
    lsearch -inline [dict get $plan units] {2 2 *}
} {2 2 q1}

# Dealing places
test plan-most-behind-order {the group furthest behind its share is chosen, in both orders} {
    list [bedtrim::most_behind {a 4 2 b 2 0}] [bedtrim::most_behind {b 2 0 a 4 2}]
} {b b}

test plan-most-behind-full {a group that has all its places is passed over} {
    bedtrim::most_behind {a 4 4 b 2 1}
} b

test plan-most-behind-none {dealing when every group is full is refused} -body {
    bedtrim::most_behind {a 4 4 b 2 2}
} -returnCodes error -result {most_behind: every group has its places already}

# Ports and nets
test plan-ports-9x72 {the 9:72 array has one base port for each switched group} {
    bedtrim::npn_ports [bedtrim::npn_plan 9 8 {2 2 2 2 2 2 2}]
} {C1 B1 C2 B2 BS1 BS2 BS3 BS4 BS5 BS6 BS7 E VSS}

test plan-ports-14x182 {the bandgap's 14:182 array has the ports of the 9:72 array} {
    bedtrim::npn_ports [bedtrim::npn_plan {*}[lrange [bedtrim::recipe npn_array_14x182] 1 end]]
} {C1 B1 C2 B2 BS1 BS2 BS3 BS4 BS5 BS6 BS7 E VSS}

test plan-nets-switched {a switched unit shares the collector of Q2 and has its own base} {
    bedtrim::npn_nets s3
} {C2 BS3 E VSS}

test plan-nets-dummy {a dummy has every terminal on the substrate} {
    bedtrim::npn_nets dummy
} {VSS VSS VSS VSS}

# The bandgap's counts from the hand analysis
test plan-bandgap-fits {the hand analysis's M, N and switched groups fit the array primitive, with every group centred} {
    namespace eval ::hand {}
    source [file join $root analysis design.tcl]
    set design $::hand::design
    set plan [bedtrim::npn_plan [dict get $design m] [dict get $design n] [dict get $design switched]]
    set centres [bedtrim::group_centroids [dict get $plan units] 1.0 1.0]
    set spread {}
    dict for {group entry} $centres {
        lappend spread [format %.6f [lindex $entry 1]] [format %.6f [lindex $entry 2]]
    }
    llength [lsort -unique $spread]
} 1

test plan-bandgap-cell {the bandgap's array cell has the hand analysis's M, N and switched groups} {
    namespace eval ::hand {}
    source [file join $root analysis design.tcl]
    set design $::hand::design
    lassign [bedtrim::recipe npn_array_14x182] family m n switched
    list $family [expr {$m == [dict get $design m]}] [expr {$n == [dict get $design n]}] \
        [expr {$switched eq [dict get $design switched]}]
} {npn_array 1 1 1}

cleanupTests
