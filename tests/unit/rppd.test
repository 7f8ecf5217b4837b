# Segment table and drawing of the rppd string

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set library {rppd_string_16 rppd_string_64 rppd_string_bandgap rppd_string_filter}

# Count the segments of each group, dummies included
proc segment_counts {plan} {
    set counts [dict create]
    foreach site [dict get $plan sites] {
        dict incr counts [lindex $site 2]
    }
    return $counts
}

# List the groups whose centroid is further than a tolerance from the centre
proc off_centre {plan {pitch {}} {tolerance 1e-6}} {
    set centroids [bedtrim::rppd_centroids $plan $pitch]
    lassign [dict get $centroids centre] - cx cy
    set off {}
    dict for {group entry} $centroids {
        lassign $entry - x y
        if {abs($x - $cx) > $tolerance || abs($y - $cy) > $tolerance} {
            lappend off [format "%s at (%.4f, %.4f)" $group $x $y]
        }
    }
    return $off
}

# List the gaps in each group's numbering, which must run 1 to N once each
proc numbering_faults {plan} {
    set faults {}
    foreach {name count} [dict get $plan groups] {
        set numbers [lsort -integer [lmap site [lsearch -all -inline -index 2 [dict get $plan sites] $name] {lindex $site 3}]]
        set wanted {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend wanted $k
        }
        if {$numbers ne $wanted} {
            lappend faults $name
        }
    }
    return $faults
}

# List the consecutive segments that are neither row neighbours in one run nor the ends of linked runs
proc chain_faults {plan} {
    set where [dict create]
    foreach site [dict get $plan sites] {
        lassign $site row col group segment
        dict set where $group,$segment [list $row $col]
    }
    set linked {}
    foreach link [dict get $plan links] {
        lassign $link name node
        lappend linked $name,$node
    }
    set faults {}
    foreach {name count} [dict get $plan groups] {
        for {set k 1} {$k < $count} {incr k} {
            lassign [dict get $where $name,$k] r1 c1
            lassign [dict get $where $name,[expr {$k + 1}]] r2 c2
            if {$c1 == $c2 && abs($r1 - $r2) == 1} {
                continue
            }
            if {"$name,$k" ni $linked} {
                lappend faults "$name $k to [expr {$k + 1}]"
            }
        }
    }
    return $faults
}

# List the columns that hold more than one group, or a dummy run that touches neither edge
proc column_faults {plan} {
    set rows [dict get $plan rows]
    set faults {}
    for {set col 0} {$col < [dict get $plan columns]} {incr col} {
        set groups {}
        foreach site [lsearch -all -inline -index 1 [dict get $plan sites] $col] {
            set group [lindex $site 2]
            if {$group ne "dummy" && $group ni $groups} {
                lappend groups $group
            }
        }
        if {[llength $groups] > 1} {
            lappend faults "column $col holds [join $groups {, }]"
        }
        foreach run [bedtrim::rppd_dummy_runs $plan $col] {
            lassign $run first last
            if {$first != 0 && $last != $rows - 1} {
                lappend faults "column $col has dummies on rows $first to $last"
            }
        }
    }
    return $faults
}

# List the rows without a dummy at each end
proc row_end_faults {plan} {
    set last [expr {[dict get $plan columns] - 1}]
    set faults {}
    foreach site [dict get $plan sites] {
        lassign $site row col group
        if {($col == 0 || $col == $last) && $group ne "dummy"} {
            lappend faults "$group at row $row, column $col"
        }
    }
    return $faults
}

# List links that share a track over an overlapping span
proc track_clashes {plan} {
    set links [dict get $plan links]
    set clashes {}
    for {set i 0} {$i < [llength $links]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $links]} {incr j} {
            lassign [lindex $links $i] na node_a band_a from_a to_a track_a
            lassign [lindex $links $j] nb node_b band_b from_b to_b track_b
            if {$band_a eq $band_b && $track_a == $track_b && $from_a <= $to_b && $to_a >= $from_b} {
                lappend clashes "$na $node_a and $nb $node_b"
            }
        }
    }
    return $clashes
}

# List the recorded shapes that are off the 5 nm grid
proc shapes_off_grid {} {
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

# List the points of a rectangle's outline that the rectangles miss
proc outline_gaps {x0 y0 x1 y1 rectangles} {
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

# Every recipe of the library
foreach cell $library {
    lassign [bedtrim::recipe $cell] - groups taps size
    set plan [bedtrim::rppd_plan $groups $taps $size]
    puts "checking the plan of $cell ([dict get $plan rows] rows, [dict get $plan columns] columns)"

    test rppd-counts-$cell "$cell holds every group's segments" {
        set counts [segment_counts $plan]
        set found {}
        foreach {name count} $groups {
            lappend found $name [dict get $counts $name]
        }
        set found
    } $groups

    test rppd-numbering-$cell "$cell numbers each group's segments 1 to N once" {
        numbering_faults $plan
    } {}

    test rppd-chain-$cell "each segment of $cell follows the one before, in its run or over a link" {
        chain_faults $plan
    } {}

    test rppd-centroid-$cell "every group of $cell has its centroid on the centre, in grid steps" {
        off_centre $plan {1 1}
    } {}

    test rppd-centroid-drawn-$cell "every group of $cell has its centroid on the centre at the drawn pitch" {
        off_centre $plan
    } {}

    test rppd-row-ends-$cell "every row of $cell has a dummy at each end" {
        row_end_faults $plan
    } {}

    test rppd-columns-$cell "each column of $cell holds one group, and its dummies reach an edge" {
        column_faults $plan
    } {}

    test rppd-tracks-$cell "no two links of $cell share a track where they overlap" {
        track_clashes $plan
    } {}

    test rppd-taps-$cell "$cell has a port at each group end and at each trim tap" {
        set wanted {}
        foreach {name count} $groups {
            lappend wanted ${name}_0
            if {$name eq "R3"} {
                for {set k [expr {$count - $taps + 1}]} {$k <= $count} {incr k} {
                    lappend wanted R3_$k
                }
            } else {
                lappend wanted ${name}_$count
            }
        }
        expr {[dict get $plan ports] eq [concat $wanted VSS]}
    } 1
}

# The bandgap's string from the hand analysis
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $root analysis analysis.tcl]

test rppd-bandgap-counts {the bandgap string has the hand analysis's segment counts and 64 taps} {
    set design [hand::sized]
    set r3 [dict get $design r3_segments]
    set wanted [list R1 [dict get $design r1_segments] R2A [dict get $design r2_segments] \
                    R2B [dict get $design r2_segments] R3 [expr {$r3 + 31}]]
    lassign [bedtrim::recipe rppd_string_bandgap] - groups taps
    list [expr {$groups eq $wanted}] $taps
} {1 64}

test rppd-bandgap-taps {the bandgap string's taps run from segment 234 to 297, with 266 at code 32} {
    lassign [bedtrim::recipe rppd_string_bandgap] - groups taps
    set ports [dict get [bedtrim::rppd_plan $groups $taps] ports]
    set taps [lsearch -all -inline -regexp $ports {^R3_[1-9]}]
    list [llength $taps] [lindex $taps 0] [lindex $taps 32] [lindex $taps end]
} {64 R3_234 R3_266 R3_297}

test rppd-bandgap-tap-places {every tap of the bandgap string lies on a row strap or a run end} {
    lassign [bedtrim::recipe rppd_string_bandgap] - groups taps
    set plan [bedtrim::rppd_plan $groups $taps]
    set kinds {}
    for {set node 234} {$node <= 297} {incr node} {
        dict incr kinds [lindex [bedtrim::rppd_node $plan R3 $node] 0]
    }
    lsort -stride 2 $kinds
} {end 2 strap 62}

# The filter string from the hand analysis
set filter_unit [hand::segment [hand::filter_segment [hand::sized]]]
set filter_hand [dict get $filter_unit ohms]

test rppd-filter-recipe {the filter string is one group of the hand analysis's filter segments, enough for its value, without taps} {
    set design [hand::sized]
    set count [expr {int(ceil([dict get $design filter_r] / $filter_hand))}]
    lassign [bedtrim::recipe rppd_string_filter] - groups taps size
    list [expr {$groups eq [list F $count]}] $taps \
        [expr {abs([lindex $size 0] * 1e-6 - [dict get $design filter_w]) < 1e-12}] \
        [expr {abs([lindex $size 1] * 1e-6 - [dict get $design filter_l]) < 1e-12}]
} {1 0 1 1}

test rppd-filter-ports {the filter string has its two ends and VSS as ports} {
    lassign [bedtrim::recipe rppd_string_filter] - groups taps size
    dict get [bedtrim::rppd_plan $groups $taps $size] ports
} {F_0 F_217 VSS}

# Run the committed filter netlist at 27 C on the typical models, one thread
set filter_deck {rppd_string_filter end to end at 27 C

.include params.sp
.include rppd_string_filter.spice
.option klu
.temp 27
V1 a 0 1
X1 a 0 0 rppd_string_filter

.control
set num_threads=1
op
let ohms = 1 / abs(i(V1))
echo "filter_ohms = $&ohms"
.endc
.end
}

test rppd-filter-ohms {the filter string measures 217 hand segments at 27 C within 1 % in ngspice} {
    set handle [open [file join $root schematic rppd_string_filter.spice]]
    set netlist [read $handle]
    close $handle
    puts "running the filter string in ngspice"
    set figures [hand::spice_run sim_filter_string $filter_deck [dict create corner tt] [dict create rppd_string_filter.spice $netlist]]
    set simulated [dict get $figures filter_ohms]
    set hand [expr {217 * $filter_hand}]
    puts [format "filter string: hand %.1f ohm (217 x %.1f ohm), ngspice %.1f ohm, %+.3f %%" \
        $hand $filter_hand $simulated [expr {100.0 * ($simulated / $hand - 1.0)}]]
    expr {abs($simulated / $hand - 1.0) < 0.01}
} 1

# Unequal groups in both orders
test rppd-unequal-small-first {groups of 6 and 20 segments keep their counts and centroids} {
    set plan [bedtrim::rppd_plan {R1 6 R3 20} 4]
    set counts [segment_counts $plan]
    list [dict get $counts R1] [dict get $counts R3] [off_centre $plan] [chain_faults $plan]
} {6 20 {} {}}

test rppd-unequal-large-first {groups of 20 and 6 segments keep their counts and centroids} {
    set plan [bedtrim::rppd_plan {R3 20 R1 6} 4]
    set counts [segment_counts $plan]
    list [dict get $counts R1] [dict get $counts R3] [off_centre $plan] [chain_faults $plan]
} {6 20 {} {}}

test rppd-unequal-ports-order {the ports follow the order of the groups} {
    dict get [bedtrim::rppd_plan {R3 20 R1 6} 2] ports
} {R3_0 R3_19 R3_20 R1_0 R1_6 VSS}

test rppd-odd-centre {the one odd group takes the centre segment} {
    set plan [bedtrim::rppd_plan {R1 4 R3 9} 3]
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set middle [lsearch -inline [dict get $plan sites] [list [expr {$rows / 2}] [expr {$columns / 2}] *]]
    list [expr {$rows % 2}] [expr {$columns % 2}] [lindex $middle 2] [off_centre $plan]
} {1 1 R3 {}}

test rppd-four-groups {four groups of unequal size share one centroid} {
    set plan [bedtrim::rppd_plan {R1 12 R2A 50 R2B 50 R3 31} 8]
    list [off_centre $plan] [chain_faults $plan] [column_faults $plan]
} {{} {} {}}

# Limits, each at the limit and just past it
test rppd-count-one {a group of one segment is accepted} {
    dict get [segment_counts [bedtrim::rppd_plan {R1 1 R3 4} 2]] R1
} 1

test rppd-count-zero {a group of no segments fails} -body {
    bedtrim::rppd_plan {R1 0 R3 4} 2
} -returnCodes error -result {rppd_plan: group R1 must have a whole number of at least 1 segment, not '0'}

test rppd-taps-all {taps at every node of R3 are accepted} {
    llength [lsearch -all [dict get [bedtrim::rppd_plan {R1 2 R3 6} 6] ports] R3_*]
} 7

test rppd-taps-past-count {one tap more than R3 has segments fails} -body {
    bedtrim::rppd_plan {R1 2 R3 6} 7
} -returnCodes error -result {rppd_plan: R3 has 6 segments, so it takes 1 to 6 taps, not 7}

test rppd-taps-zero {R3 without a tap fails} -body {
    bedtrim::rppd_plan {R1 2 R3 6} 0
} -returnCodes error -result {rppd_plan: R3 has 6 segments, so it takes 1 to 6 taps, not 0}

test rppd-taps-without-r3 {taps without an R3 group fail} -body {
    bedtrim::rppd_plan {R1 2 R2A 6} 4
} -returnCodes error -result {rppd_plan: 4 taps are asked for, and there is no R3 group to carry them}

test rppd-no-taps-without-r3 {a string without R3 needs no taps} {
    dict get [bedtrim::rppd_plan {R1 2 R2A 6} 0] ports
} {R1_0 R1_2 R2A_0 R2A_6 VSS}

test rppd-two-odd {two groups of odd count fail} -body {
    bedtrim::rppd_plan {R1 3 R3 5} 2
} -returnCodes error -result {rppd_plan: groups R1, R3 have odd counts, and only one group can hold the centre segment}

# Garbled input
test rppd-negative-count {a negative count fails} -body {
    bedtrim::rppd_plan {R1 -4 R3 8} 2
} -returnCodes error -result {rppd_plan: group R1 must have a whole number of at least 1 segment, not '-4'}

test rppd-fractional-count {a count that is not a whole number fails} -body {
    bedtrim::rppd_plan {R1 4.5 R3 8} 2
} -returnCodes error -result {rppd_plan: group R1 must have a whole number of at least 1 segment, not '4.5'}

test rppd-word-count {a count that is not a number fails} -body {
    bedtrim::rppd_plan {R1 many R3 8} 2
} -returnCodes error -result {rppd_plan: group R1 must have a whole number of at least 1 segment, not 'many'}

test rppd-unknown-group {an unknown group name fails} -body {
    bedtrim::rppd_plan {R1 4 R4 8} 0
} -returnCodes error -result {rppd_plan: unknown group 'R4', the groups are R1, R2A, R2B, R3, F}

test rppd-group-twice {a group given twice fails} -body {
    bedtrim::rppd_plan {R1 4 R1 8} 0
} -returnCodes error -result {rppd_plan: group R1 is given twice}

test rppd-unpaired-groups {a name without a count fails} -body {
    bedtrim::rppd_plan {R1 4 R3} 2
} -returnCodes error -result {rppd_plan: groups must be pairs of a name and a segment count, not 'R1 4 R3'}

test rppd-no-groups {an empty group list fails} -body {
    bedtrim::rppd_plan {} 0
} -returnCodes error -result {rppd_plan: groups must be pairs of a name and a segment count, not ''}

test rppd-garbled-taps {a tap count that is not a number fails} -body {
    bedtrim::rppd_plan {R1 4 R3 8} 2.5
} -returnCodes error -result {rppd_plan: the tap count must be a whole number, not '2.5'}

test rppd-missing-unit {a missing unit GDS fails with its path} -body {
    bedtrim::rppd_library [file join $root no_such_folder]
} -returnCodes error -match glob -result {rppd_library: cannot read */no_such_folder/rppd_unit_w2_l2.gds, build it with make *}

test rppd-missing-unit-size {a missing unit GDS of another size fails with its own path} -body {
    bedtrim::rppd_library [file join $root no_such_folder] {0.5 2}
} -returnCodes error -match glob -result {rppd_library: cannot read */no_such_folder/rppd_unit_w0p5_l2.gds, build it with make *}

# Unit sizes
test rppd-unit-default {the default unit is 2 x 2 um at a pitch of 2.9 x 3.22 um} {
    set unit [bedtrim::rppd_unit]
    list [dict get $unit cell] [dict get $unit w] [dict get $unit l] [dict get $unit pitch]
} {rppd_unit_w2_l2 2.0 2.0 {2.9 3.22}}

test rppd-unit-narrow {a unit of 0.5 x 2 um has its pads, SalBlock and pitch moved in with its width} {
    set unit [bedtrim::rppd_unit {0.5 2}]
    list [dict get $unit cell] [dict get $unit pitch] [dict get $unit bottom_pad] [dict get $unit top_pad] [dict get $unit extent]
} {rppd_unit_w0p5_l2 {1.4 3.22} {0.02 -0.43 0.48 -0.13} {0.02 2.13 0.48 2.43} {-0.20 -0.61 0.7 2.61}}

test rppd-unit-long {a unit of 2 x 5.25 um has its top pad and pitch moved up with its length} {
    set unit [bedtrim::rppd_unit {2 5.25}]
    list [dict get $unit cell] [dict get $unit pitch] [dict get $unit top_pad]
} {rppd_unit_w2_l5p25 {2.9 6.47} {0.02 5.38 1.98 5.68}}

test rppd-unit-least {a unit of 0.5 x 0.5 um, the kit's least rppd, is accepted} {
    dict get [bedtrim::rppd_unit {0.5 0.5}] cell
} rppd_unit_w0p5_l0p5

test rppd-unit-narrower {a unit under 0.5 um wide fails} -body {
    bedtrim::rppd_unit {0.49 2}
} -returnCodes error -result {rppd_unit: w and l must be multiples of 0.01 um of at least 0.5 um, not '0.49 2'}

test rppd-unit-off-grid {a unit off the 10 nm grid fails, because the PCell draws it broken} -body {
    bedtrim::rppd_plan {R1 2 R3 6} 2 {0.505 2}
} -returnCodes error -result {rppd_unit: w and l must be multiples of 0.01 um of at least 0.5 um, not '0.505 2'}

test rppd-unit-garbled {a size that is not a width and a length fails} -body {
    bedtrim::rppd_unit {0.5}
} -returnCodes error -result {rppd_unit: the segment size must be a width and a length in um, not '0.5'}

test rppd-unit-word {a size that is not a number fails} -body {
    bedtrim::rppd_unit {wide 2}
} -returnCodes error -result {rppd_unit: w and l must be multiples of 0.01 um of at least 0.5 um, not 'wide 2'}

test rppd-unit-plan {a plan keeps the unit of its size and places the sites at its pitch} {
    set plan [bedtrim::rppd_plan {F 12} 0 {0.5 2}]
    list [dict get $plan unit cell] [dict get $plan pitch] [dict get $plan ports]
} {rppd_unit_w0p5_l2 {1.4 3.22} {F_0 F_12 VSS}}

# Make rules written from the recipes
test rppd-make-units {the make rules give every string the unit of its size, and draw each unit once at that size} {
    set rules [split [exec [info nameofexecutable] [file join $root layout rppd_units.tcl]] \n]
    set faults {}
    foreach cell $library {
        set size [lindex [bedtrim::recipe $cell] 3]
        set unit [bedtrim::rppd_unit $size]
        set path build/gds/[dict get $unit cell].gds
        if {"build/gds/$cell.gds: $path" ni $rules} {
            lappend faults "$cell is not tied to $path"
        }
        set at [lsearch -all $rules "$path: *"]
        set draw [format "-rd w=%g -rd l=%g -rd out=" [dict get $unit w] [dict get $unit l]]
        if {[llength $at] != 1 || [string first $draw [lindex $rules [expr {[lindex $at 0] + 2}]]] < 0} {
            lappend faults "$path is not drawn once at its size"
        }
    }
    set faults
} {}

# Drawing, recorded in place of Magic
foreach cell {rppd_string_16 rppd_string_64 rppd_string_filter} {
    lassign [bedtrim::recipe $cell] - groups taps size

    test rppd-draw-units-$cell "$cell places one unit of its size at every site" {
        forget_drawing
        set plan [bedtrim::rppd_string $groups $taps $size]
        lassign [dict get $plan pitch] px py
        set unit [dict get [bedtrim::rppd_unit $size] cell]
        set misplaced {}
        foreach site [dict get $plan sites] placed $::magic::cells {
            lassign $site row col
            lassign $placed name x y
            if {$name ne $unit || abs($x - $col * $px) > 1e-6 || abs($y - $row * $py) > 1e-6} {
                lappend misplaced $placed
            }
        }
        list [expr {[llength $::magic::cells] == [dict get $plan rows] * [dict get $plan columns]}] $misplaced
    } {1 {}}

    test rppd-draw-ports-$cell "$cell labels every port once on metal" {
        forget_drawing
        set plan [bedtrim::rppd_string $groups $taps $size]
        set names {}
        foreach label $::magic::labels {
            lassign $label name layer
            if {$layer in {m1 m2 m3}} {
                lappend names $name
            }
        }
        expr {[lsort $names] eq [lsort [dict get $plan ports]]}
    } 1

    test rppd-draw-grid-$cell "$cell draws every shape on the 5 nm grid" {
        forget_drawing
        bedtrim::rppd_string $groups $taps $size
        shapes_off_grid
    } {}

    test rppd-draw-straps-$cell "$cell joins exactly the rows that follow each other in a run, over the full pad width" {
        forget_drawing
        set plan [bedtrim::rppd_string $groups $taps $size]
        lassign [dict get $plan unit bottom_pad] left - right
        lassign [dict get $plan pitch] - py
        set straps 0
        foreach run [dict get $plan runs] {
            lassign $run - - first last
            incr straps [expr {$last - $first}]
        }
        set found 0
        foreach shape [shapes_on m1] {
            lassign $shape x0 y0 x1 y1
            if {abs(($x1 - $x0) - ($right - $left)) < 1e-6 && abs(($y1 - $y0) - ($py - 2.0 * 0.13 - [dict get $plan unit l])) < 1e-6} {
                incr found
            }
        }
        expr {$found == $straps}
    } 1

    test rppd-draw-ring-$cell "$cell sits inside a closed ring" {
        forget_drawing
        bedtrim::rppd_string $groups $taps $size
        set psd [shapes_on psd]
        set x0 [tcl::mathfunc::min {*}[lmap r $psd {lindex $r 0}]]
        set y0 [tcl::mathfunc::min {*}[lmap r $psd {lindex $r 1}]]
        set x1 [tcl::mathfunc::max {*}[lmap r $psd {lindex $r 2}]]
        set y1 [tcl::mathfunc::max {*}[lmap r $psd {lindex $r 3}]]
        outline_gaps [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] $psd
    } {}
}

# Netlist against the plan
foreach cell $library {
    test rppd-netlist-segments-$cell "the $cell netlist has one rppd line for each segment and dummy, all of the unit's size" {
        lassign [bedtrim::recipe $cell] - groups taps size
        set plan [bedtrim::rppd_plan $groups $taps $size]
        set handle [open [file join $root schematic $cell.spice]]
        set found [dict create]
        set sizes {}
        foreach line [split [read $handle] \n] {
            if {[regexp {^X(\S+?)_\S+ \S+ \S+ VSS rppd (.*)$} $line -> group size]} {
                dict incr found [expr {$group eq "D" ? "dummy" : $group}]
                lappend sizes $size
            }
        }
        close $handle
        set unit [dict get $plan unit]
        list [expr {[lsort -stride 2 $found] eq [lsort -stride 2 [segment_counts $plan]]}] \
            [expr {[lsort -unique $sizes] eq [list [format "w=%ge-6 l=%ge-6 b=0" [dict get $unit w] [dict get $unit l]]]}]
    } {1 1}
}

test rppd-netlist-sizes {the core's strings are of 2 x 2 um segments and the filter's string of 0.5 x 2 um} {
    set found {}
    foreach cell $library {
        set handle [open [file join $root schematic $cell.spice]]
        set text [read $handle]
        close $handle
        lappend found $cell [join [lsort -unique [regexp -all -inline {w=\S+ l=\S+} $text]] ", "]
    }
    set found
} {rppd_string_16 {w=2e-6 l=2e-6} rppd_string_64 {w=2e-6 l=2e-6} rppd_string_bandgap {w=2e-6 l=2e-6} rppd_string_filter {w=0.5e-6 l=2e-6}}

cleanupTests
