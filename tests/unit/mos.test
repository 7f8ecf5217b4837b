# MOS arrays, their plans, netlists and drawing

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set scratch [file join $root build mos_test]
file delete -force $scratch
file mkdir $scratch

# Read a whole file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set mos_cells {pmos_mirror_bandgap pmos_mirror_2x40 pmos_mirror_1x2x4 nmos_pair_40x10 nmos_pair_10x10 nmos_pair_160x10}

# Plan of a library cell from its recipe
proc recipe_plan {cell} {
    set arguments [lassign [bedtrim::recipe $cell] kind]
    return [bedtrim::${kind}_plan {*}$arguments]
}

# Units of a pattern as row, column and group, dummies left out
proc pattern_places {pattern} {
    set places {}
    set row 0
    foreach units $pattern {
        set col 0
        foreach unit $units {
            if {$unit ne "D"} {
                lappend places [list $row $col $unit]
            }
            incr col
        }
        incr row
    }
    return $places
}

# Groups whose centroid is off a point, in grid steps
proc off_point {centroids x y} {
    set off {}
    dict for {group entry} $centroids {
        lassign $entry - gx gy
        if {abs($gx - $x) > 1e-9 || abs($gy - $y) > 1e-9} {
            lappend off "$group at ($gx, $gy)"
        }
    }
    return $off
}

# Short name of a counts list and a row count
proc pattern_name {counts rows} {
    return [join $counts ""]x$rows
}

puts "checking mos_pattern"

# Patterns that the library uses, and unequal groups in both orders
foreach {counts rows} {
    {A 4 B 4} 2
    {B 4 A 4} 2
    {A 2 B 2} 1
    {A 8 B 8} 4
    {A 10 B 10 O 10} 5
    {cA 4 cB 4 cO 4} 2
    {A 1 B 2 C 4} 1
    {C 4 B 2 A 1} 1
    {A 4 B 2} 1
    {A 2 B 4} 1
    {A 6 B 3} 3
    {A 3 B 6} 3
} {
    set name [pattern_name $counts $rows]
    set rows_drawn [bedtrim::mos_rows {1 1 2} [bedtrim::mos_pattern $counts $rows]]
    set pattern [lmap row $rows_drawn {lindex $row 1}]

    test mos-pattern-mirror-$name "every row of $name reads the same from both ends" {
        set lopsided {}
        foreach units $pattern {
            if {$units ne [lreverse $units]} {
                lappend lopsided $units
            }
        }
        set lopsided
    } {}

    test mos-pattern-shares-$name "every row of $name holds its share of each group and a dummy at both ends" {
        set wrong {}
        set index 0
        foreach units $pattern {
            foreach {group count} $counts {
                set found [llength [lsearch -all -exact $units $group]]
                if {$found != $count / $rows} {
                    lappend wrong "row $index holds $found of $group"
                }
            }
            if {[lindex $units 0] ne "D" || [lindex $units end] ne "D" || [llength [lsearch -all -exact $units D]] != 2} {
                lappend wrong "row $index has dummies at [lsearch -all -exact $units D]"
            }
            incr index
        }
        list [llength $pattern] $wrong
    } [list $rows {}]

    test mos-pattern-centroids-$name "every group of $name is centred in each row and in the array" {
        set places [pattern_places $pattern]
        set middle [expr {([llength [lindex $pattern 0]] - 1) / 2.0}]
        set off {}
        for {set row 0} {$row < $rows} {incr row} {
            set centroids [bedtrim::group_centroids [lsearch -all -inline -index 0 -exact $places $row] 1.0 1.0]
            lappend off {*}[off_point $centroids $middle $row]
        }
        lappend off {*}[off_point [bedtrim::group_centroids $places 1.0 1.0] $middle [expr {($rows - 1) / 2.0}]]
        set off
    } {}
}

test mos-pattern-pair {a pair over two rows reads ABBA then BAAB} {
    bedtrim::mos_pattern {A 4 B 4} 2
} {{A B B A} {B A A B}}

test mos-pattern-pair-reversed {a pair given B first over two rows reads BAAB then ABBA} {
    bedtrim::mos_pattern {B 4 A 4} 2
} {{B A A B} {A B B A}}

test mos-pattern-1x2x4 {1:2:4 in one row gives C B C A C B C, whichever group comes first} {
    list [bedtrim::mos_pattern {A 1 B 2 C 4} 1] [bedtrim::mos_pattern {C 4 B 2 A 1} 1]
} {{{C B C A C B C}} {{C B C A C B C}}}

foreach {name counts rows message} {
    uneven {A 3 B 4} 2 "group A has '3' units, which 2 rows cannot share evenly"
    uneven-second {A 4 B 3} 2 "group B has '3' units, which 2 rows cannot share evenly"
    odd-shares {A 1 B 1} 1 "groups A, B have odd shares of a row, and only one can take its middle"
    odd-shares-rows {A 3 B 6 C 9} 3 "groups A, C have odd shares of a row, and only one can take its middle"
    unpaired {A 1 B} 1 "counts must be pairs of a group and a unit count, not 'A 1 B'"
    empty {} 1 "counts must be pairs of a group and a unit count, not ''"
    count-text {A four} 1 "group A has 'four' units, which 1 rows cannot share evenly"
    count-zero {A 0 B 2} 1 "group A has '0' units, which 1 rows cannot share evenly"
    rows-zero {A 2 B 2} 0 "the row count must be a whole number of at least 1, not '0'"
    rows-text {A 2 B 2} two "the row count must be a whole number of at least 1, not 'two'"
} {
    test mos-pattern-refused-$name "mos_pattern refuses $counts over '$rows' rows" -body {
        bedtrim::mos_pattern $counts $rows
    } -returnCodes error -result "mos_pattern: $message"
}

puts "checking unit sizes and plans"

# Unit sizes at and just past each limit
foreach {name size} {
    width-least {0.5 1 2}
    width-most {10 1 2}
    length-least {1 0.5 2}
    length-most {1 10 2}
    fingers-least {1 1 2}
    fingers-many {1 1 16}
} {
    test mos-size-$name "the unit size $size is taken" {
        bedtrim::mos_size $size
    } $size
}

foreach {name size message} {
    width-over {10.005 1 2} "the finger width must lie from 0.5 to 10 um, not '10.005'"
    width-under {0.495 1 2} "the finger width must lie from 0.5 to 10 um, not '0.495'"
    width-text {5um 1 2} "the finger width must lie from 0.5 to 10 um, not '5um'"
    length-over {1 10.005 2} "the length must lie from 0.5 to 10 um, not '10.005'"
    length-under {1 0.495 2} "the length must lie from 0.5 to 10 um, not '0.495'"
    fingers-odd {1 1 3} "the finger count must be even and at least 2, not '3'"
    fingers-zero {1 1 0} "the finger count must be even and at least 2, not '0'"
    fingers-negative {1 1 -2} "the finger count must be even and at least 2, not '-2'"
    fingers-fraction {1 1 2.5} "the finger count must be even and at least 2, not '2.5'"
    short {5 10} "a unit size is finger width, length and finger count, not '5 10'"
} {
    test mos-size-refused-$name "the unit size $size is refused" -body {
        bedtrim::mos_size $size
    } -returnCodes error -result "mos_array: $message"
}

set pair_groups {A {TAIL DA GA} B {TAIL DB GB}}

test mos-plan-tracks {a pair row puts its dummy, source and drain nets below and its gates above, first seen first} {
    set planned [bedtrim::mos_plan nmos [list {{1 1 2} {D A B B A D}}] $pair_groups VSS]
    list [dict get [lindex $planned 0] below] [dict get [lindex $planned 0] above]
} {{VSS TAIL DA DB} {VSS GA GB}}

foreach {name rows groups type message} [list \
    no-left-dummy {{{1 1 2} {A B B A D}}} $pair_groups nmos "row 0 must have a dummy at both ends, not 'A B B A D'" \
    no-right-dummy {{{1 1 2} {D A B B A}}} $pair_groups nmos "row 0 must have a dummy at both ends, not 'D A B B A'" \
    second-row {{{1 1 2} {D A B D}} {{1 1 2} {D B A}}} $pair_groups nmos "row 1 must have a dummy at both ends, not 'D B A'" \
    unknown-unit {{{1 1 2} {D A C D}}} $pair_groups nmos "row 0 holds unit 'C', which no group names" \
    odd-fingers {{{1 1 3} {D A B D}}} $pair_groups nmos "the finger count must be even and at least 2, not '3'" \
    wide-fingers {{{10.005 1 2} {D A B D}}} $pair_groups nmos "the finger width must lie from 0.5 to 10 um, not '10.005'" \
    unknown-type {{{1 1 2} {D A B D}}} $pair_groups nomos "unknown device type 'nomos', known are nmos, pmos" \
    no-rows {} $pair_groups nmos "no rows" \
    group-nets {{{1 1 2} {D A B D}}} {A {TAIL DA} B {TAIL DB GB}} nmos "group A must give outer, inner and gate nets, not 'TAIL DA'" \
    group-dummy {{{1 1 2} {D A D}}} {A {TAIL DA GA} D {VSS VSS VSS}} nmos "group D must give outer, inner and gate nets, not 'VSS VSS VSS'" \
] {
    test mos-plan-refused-$name "mos_plan refuses a plan with $name" -body {
        bedtrim::mos_plan $type $rows $groups VSS
    } -returnCodes error -result "mos_array: $message"
}

puts "checking the mirror and pair plans"

# Units and total W/L of every group of a plan, in um
proc group_sizes {plan} {
    set sizes [dict create]
    foreach row [dict get $plan rows] {
        lassign $row size units
        lassign $size w l nf
        foreach unit $units {
            if {$unit ne "D"} {
                dict lappend sizes $unit [list [expr {$w * $nf}] $l]
            }
        }
    }
    set result [dict create]
    dict for {group units} $sizes {
        set total 0.0
        foreach unit $units {
            set total [expr {$total + [lindex $unit 0]}]
        }
        set lengths [lsort -unique [lmap unit $units {lindex $unit 1}]]
        dict set result $group [list [llength $units] [lsort -unique [lmap unit $units {format %g/%g {*}$unit}]] [format %g/%s $total [join $lengths ,]]]
    }
    return $result
}

set bandgap [lrange [bedtrim::recipe pmos_mirror_bandgap] 1 end]

test mos-mirror-bandgap-units {the bandgap mirror has 10 main units of 40/10 um and 4 cascodes of 12.5/1 um a branch} {
    set sizes [group_sizes [recipe_plan pmos_mirror_bandgap]]
    lmap group {A B O cA cB cO} {dict get $sizes $group}
} {{10 40/10 400/10} {10 40/10 400/10} {10 40/10 400/10} {4 12.5/1 50/1} {4 12.5/1 50/1} {4 12.5/1 50/1}}

test mos-mirror-bandgap-rows {the bandgap mirror has one cascode row below its five main rows and one above} {
    lmap row [dict get [recipe_plan pmos_mirror_bandgap] rows] {lindex $row 0}
} {{6.25 1 2} {10 10 4} {10 10 4} {10 10 4} {10 10 4} {10 10 4} {6.25 1 2}}

test mos-mirror-split-four {four cascode rows go two below and two above} {
    set plan [bedtrim::pmos_mirror_plan {{10 10 4} {A 10 B 10} 5} {{6.25 1 2} {A 8 B 8} 4}]
    lmap row [dict get $plan rows] {lindex $row 0 0}
} {6.25 6.25 10 10 10 10 10 6.25 6.25}

test mos-mirror-nets {a branch drains through its cascode, and without cascodes straight to its output} {
    list [dict get [recipe_plan pmos_mirror_bandgap] groups] [dict get [recipe_plan pmos_mirror_2x40] groups]
} {{A {VDD SA PG} B {VDD SB PG} O {VDD SO PG} cA {SA DA PC} cB {SB DB PC} cO {SO DO PC}} {A {VDD DA PG} B {VDD DB PG}}}

test mos-mirror-kind {a mirror is pmos in an ntap ring with its dummies on VDD} {
    dict remove [recipe_plan pmos_mirror_2x40] rows groups
} {type pmos dummy VDD ring ntap}

foreach {name rows} {one 1 three 3 zero 0 text two} {
    test mos-mirror-cascode-rows-$name "a cascode row count of $rows is refused" -body {
        bedtrim::pmos_mirror_plan [lindex $bandgap 0] [list {6.25 1 2} {A 4 B 4 O 4} $rows]
    } -returnCodes error -result "pmos_mirror: the cascode rows go half below and half above, so their count must be even, not '$rows'"
}

foreach {name counts} {fewer {A 4 B 4} more {A 4 B 4 O 4 X 4} renamed {A 4 B 4 C 4}} {
    test mos-mirror-cascode-branches-$name "cascode branches $counts that differ from the main ones are refused" -body {
        bedtrim::pmos_mirror_plan [lindex $bandgap 0] [list {6.25 1 2} $counts 2]
    } -returnCodes error -result "pmos_mirror: the cascodes' branches [dict keys $counts] differ from the main branches A B O"
}

test mos-pair-rows {the 40/10 pair reads ABBA on its first row and BAAB on its second} {
    lmap row [dict get [recipe_plan nmos_pair_40x10] rows] {lindex $row 1}
} {{D A B B A D} {D B A A B D}}

test mos-pair-kind {a pair is nmos in a ptap ring with its dummies on VSS and both sources on TAIL} {
    set plan [recipe_plan nmos_pair_40x10]
    list [dict remove $plan rows groups] [dict get $plan groups]
} {{type nmos dummy VSS ring ptap} {A {TAIL DA GA} B {TAIL DB GB}}}

# Chopper quad plans
puts "checking the chopper quad plans"

set quad_cells {chopper_quad_input chopper_quad_output chopper_quad_large}
set quad_paths {1 {IN1 OUT1 PHI1} 2 {IN2 OUT2 PHI1} 3 {IN1 OUT2 PHI2} 4 {IN2 OUT1 PHI2}}

# Rows of a plan as mos_plan lays them out, with their tracks
proc planned_rows {plan} {
    return [bedtrim::mos_plan [dict get $plan type] [dict get $plan rows] [dict get $plan groups] [dict get $plan dummy]]
}

# Tracks that each group's strips and gates pass between their own track and the row, summed
# over the group's units. Tracks below are drawn from the bottom up, so the last lies next to
# the row, and tracks above from the row up, so the first lies next to it. A net with several
# tracks below takes its first for the units of the row's left half and its last for the right
# half, and a gate takes its net's first track above.
proc track_drops {plan} {
    set strips [dict create]
    set gates [dict create]
    foreach row [planned_rows $plan] {
        set below [dict get $row below]
        set above [dict get $row above]
        set units [dict get $row units]
        lassign [dict get $row size] w l nf
        set position 0
        foreach unit $units {
            set left [expr {2 * $position < [llength $units]}]
            incr position
            if {$unit eq "D"} {
                continue
            }
            lassign [dict get $plan groups $unit] outer inner gate
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $inner : $outer}]
                set track [lindex [lsearch -all -exact $below $net] [expr {$left ? 0 : "end"}]]
                dict incr strips $unit [expr {[llength $below] - 1 - $track}]
            }
            dict incr gates $unit [lsearch -exact $above $gate]
        }
    }
    return [dict create strips $strips gates $gates]
}

# Strip drop of each path, its nmos and pmos units together
proc path_drops {plan} {
    set strips [dict get [track_drops $plan] strips]
    set result {}
    foreach path {1 2 3 4} {
        lappend result $path [expr {[dict get $strips N$path] + [dict get $strips P$path]}]
    }
    return $result
}

# Gate drop of each phase, over the nmos and pmos units of both its paths
proc phase_drops {plan} {
    set gates [dict get [track_drops $plan] gates]
    set result {}
    foreach {phase paths} {1 {1 2} 2 {3 4}} {
        set total 0
        foreach path $paths {
            incr total [expr {[dict get $gates N$path] + [dict get $gates P$path]}]
        }
        lappend result $phase $total
    }
    return $result
}

# Plan with one option of one row replaced
proc row_option {plan index key value} {
    set rows [dict get $plan rows]
    set row [lindex $rows $index]
    lset row 2 [dict replace [lindex $row 2] $key $value]
    lset rows $index $row
    dict set plan rows $rows
    return $plan
}

test mos-quad-groups {each path has an nmos group on its phase and a pmos group on the phase's complement, from IN to OUT} {
    set groups [dict get [recipe_plan chopper_quad_input] groups]
    set found {}
    dict for {path nets} $quad_paths {
        lassign $nets in out phase
        lappend found [expr {[dict get $groups N$path] eq [list $in $out $phase]}] \
            [expr {[dict get $groups P$path] eq [list $in $out ${phase}_N]}]
    }
    list [lsort [dict keys $groups]] $found
} {{N1 N2 N3 N4 P1 P2 P3 P4} {1 1 1 1 1 1 1 1}}

test mos-quad-kind {a quad is nmos in a ptap ring with its nmos dummies on VSS} {
    set plan [recipe_plan chopper_quad_input]
    lmap key {type dummy ring} {dict get $plan $key}
} {nmos VSS ptap}

foreach cell $quad_cells {
    set plan [recipe_plan $cell]
    set size [lindex [bedtrim::recipe $cell] 1]

    test mos-quad-rows-$cell "$cell has an nmos row and a pmos row of two units a path, mirrored between dummies, with odd fingers" {
        lmap row [dict get $plan rows] {
            lassign $row unit_size units options
            puts "$cell [dict get $options type] row: $units"
            set counts {}
            foreach unit [lsort -unique $units] {
                lappend counts $unit [llength [lsearch -all -exact $units $unit]]
            }
            list [dict get $options type] [dict get $options parity] [expr {$unit_size eq $size}] \
                [lindex $units 0] [lindex $units end] [expr {$units eq [lreverse $units]}] $counts
        }
    } {{nmos odd 1 D D 1 {D 2 N1 2 N2 2 N3 2 N4 2}} {pmos odd 1 D D 1 {D 2 P1 2 P2 2 P3 2 P4 2}}}

    # Supply tracks that shield the signal tracks are left out of the phase order
    test mos-quad-tracks-$cell "$cell has its supply on the first track below and above each row, and the phases above in the order PHI1 PHI2 and PHI2_N PHI1_N" {
        lmap row [planned_rows $plan] {
            set supply [dict get $row dummy]
            set below [dict get $row below]
            set above [dict get $row above]
            puts "$cell [dict get $row type] tracks below: $below"
            list [dict get $row type] $supply [lindex $below 0] [lsort -unique $below] \
                [lindex $above 0] [lsearch -all -inline -not -exact $above $supply]
        }
    } {{nmos VSS VSS {IN1 IN2 OUT1 OUT2 VSS} VSS {PHI1 PHI2}} {pmos VDD VDD {IN1 IN2 OUT1 OUT2 VDD} VDD {PHI2_N PHI1_N}}}

    test mos-quad-strips-$cell "every unit of $cell has its even strips on an IN net, its odd strips on an OUT net, and as many of each" {
        set sides {}
        foreach row [dict get $plan rows] {
            lassign $row unit_size units
            set fingers [lindex $unit_size 2]
            foreach unit $units {
                if {$unit eq "D"} {
                    continue
                }
                lassign [dict get $plan groups $unit] outer inner

                # Tally the strips of each parity by the side of their net
                set tally [dict create even {} odd {}]
                for {set k 0} {$k <= $fingers} {incr k} {
                    set net [expr {$k % 2 ? $inner : $outer}]
                    dict lappend tally [expr {$k % 2 ? "odd" : "even"}] [regsub {[0-9]+$} $net {}]
                }
                set even [dict get $tally even]
                set odd [dict get $tally odd]
                lappend sides [list [lsort -unique $even] [llength $even] [lsort -unique $odd] [llength $odd]]
            }
        }
        lsort -unique $sides
    } [list [list IN [expr {([lindex $size 2] + 1) / 2}] OUT [expr {([lindex $size 2] + 1) / 2}]]]

    test mos-quad-path-drops-$cell "every path of $cell drops its strips past as many tracks, summed over both rows" {
        set drops [path_drops $plan]
        puts "$cell: strip drop of paths 1 to 4 [dict values $drops]"
        list [dict keys $drops] [llength [lsort -unique [dict values $drops]]] [expr {[lindex $drops 1] > 0}]
    } {{1 2 3 4} 1 1}

    test mos-quad-phase-drops-$cell "both phases of $cell take their gates past as many tracks, summed over both rows" {
        set drops [phase_drops $plan]
        puts "$cell: gate drop of phases 1 and 2 [dict values $drops]"
        list [dict keys $drops] [llength [lsort -unique [dict values $drops]]] [expr {[lindex $drops 1] > 0}]
    } {{1 2} 1 1}
}

# Drops that the summing tells apart, so that equal drops above mean something
test mos-quad-drops-unequal {an nmos row with one track a signal, VSS IN1 OUT1 OUT2 IN2 from the bottom, would give all four paths unequal drops} {
    set plan [row_option [recipe_plan chopper_quad_input] 0 below {VSS IN1 OUT1 OUT2 IN2}]
    set drops [path_drops $plan]
    puts "nmos row of one track a signal: strip drop of paths 1 to 4 [dict values $drops]"
    llength [lsort -unique [dict values $drops]]
} 4

test mos-quad-phases-unequal {rows whose phase tracks both lie in the order of phase 1 then phase 2 would give the phases unequal drops} {
    set plan [row_option [recipe_plan chopper_quad_input] 0 above {VSS PHI1 PHI2}]
    set plan [row_option $plan 1 above {VDD PHI1_N PHI2_N}]
    set drops [phase_drops $plan]
    puts "phase 1 next to both rows: gate drop of phases 1 and 2 [dict values $drops]"
    llength [lsort -unique [dict values $drops]]
} 2

foreach {name size} {one {1 0.5 1} three {1 0.5 3} nine {2 0.5 9}} {
    test mos-quad-fingers-$name "a quad of $size units is netlisted" {
        llength [dict get [bedtrim::mos_netlist [bedtrim::chopper_quad_plan $size]] lines]
    } 20
}

foreach {name size message} {
    even {1 0.5 2} "a switch's finger count must be odd and at least 1, not '2'"
    even-four {1 0.5 4} "a switch's finger count must be odd and at least 1, not '4'"
    zero {1 0.5 0} "a switch's finger count must be odd and at least 1, not '0'"
    negative {1 0.5 -1} "a switch's finger count must be odd and at least 1, not '-1'"
    fraction {1 0.5 1.5} "a switch's finger count must be odd and at least 1, not '1.5'"
    text {1 0.5 one} "a switch's finger count must be odd and at least 1, not 'one'"
    empty {1 0.5 {}} "a switch's finger count must be odd and at least 1, not ''"
    short {1 0.5} "a unit size is finger width, length and finger count, not '1 0.5'"
} {
    test mos-quad-fingers-refused-$name "a quad of $size units is refused before it is netlisted" -body {
        bedtrim::mos_netlist [bedtrim::chopper_quad_plan $size]
    } -returnCodes error -result "mos_array: $message"
}

# Switch row plans
puts "checking the switch row plans"

set switch_cells {switch_row_tgate_8 switch_row_nmos_14 switch_row_inv_4}
set switch_sizes {tgate {1 0.5 1} nmos {1 0.5 1} pmos {1 0.5 1} inv {1 0.5 2}}

foreach {kind groups rows kinds} {
    tgate {N1 {A1 B1 S1} N2 {A2 B2 S2} N3 {A3 B3 S3} P1 {A1 B1 S1_N} P2 {A2 B2 S2_N} P3 {A3 B3 S3_N}}
        {{{D N1 N2 N3 D} {type nmos parity odd}} {{D P1 P2 P3 D} {type pmos parity odd}}} {type nmos dummy VSS ring ptap}
    nmos {N1 {A1 B1 S1} N2 {A2 B2 S2} N3 {A3 B3 S3}}
        {{{D N1 N2 N3 D} {type nmos parity odd}}} {type nmos dummy VSS ring ptap}
    pmos {P1 {A1 B1 S1} P2 {A2 B2 S2} P3 {A3 B3 S3}}
        {{{D P1 P2 P3 D} {type pmos parity odd}}} {type pmos dummy VDD ring ntap}
    inv {N1 {VSS OUT1 IN1} N2 {VSS OUT2 IN2} N3 {VSS OUT3 IN3} P1 {VDD OUT1 IN1} P2 {VDD OUT2 IN2} P3 {VDD OUT3 IN3}}
        {{{D N1 N2 N3 D} {type nmos parity even}} {{D P1 P2 P3 D} {type pmos parity even}}} {type nmos dummy VSS ring ptap}
} {
    set size [dict get $switch_sizes $kind]

    test mos-switch-groups-$kind "a row of 3 $kind cells has these groups and nets" {
        dict get [bedtrim::switch_row_plan $kind 3 $size] groups
    } $groups

    test mos-switch-rows-$kind "a row of 3 $kind cells has these rows, each between dummies" {
        lmap row [dict get [bedtrim::switch_row_plan $kind 3 $size] rows] {lrange $row 1 2}
    } $rows

    test mos-switch-kind-$kind "a row of $kind cells is laid out as [dict get $kinds type] in a [dict get $kinds ring] ring" {
        dict remove [bedtrim::switch_row_plan $kind 3 $size] rows groups
    } $kinds

    test mos-switch-size-$kind "every row of $kind cells takes the size given" {
        lsort -unique [lmap row [dict get [bedtrim::switch_row_plan $kind 3 $size] rows] {lindex $row 0}]
    } [list $size]
}

# Dummies at both ends of every row, the library's rows and single cells alike
foreach {name kind count} {tgate-one tgate 1 nmos-one nmos 1 pmos-one pmos 1 inv-one inv 1 tgate-8 tgate 8 nmos-14 nmos 14 inv-4 inv 4} {
    test mos-switch-dummies-$name "every row of $count $kind cells has a dummy at both ends and none between" {
        set wrong {}
        foreach row [dict get [bedtrim::switch_row_plan $kind $count [dict get $switch_sizes $kind]] rows] {
            set units [lindex $row 1]
            if {[lindex $units 0] ne "D" || [lindex $units end] ne "D" || [llength [lsearch -all -exact $units D]] != 2} {
                lappend wrong $units
            }
        }
        set wrong
    } {}
}

# Finger parity, switches odd and inverters even
foreach {kind size} {tgate {1 0.5 1} nmos {1 0.5 1} pmos {1 0.5 1} inv {1 0.5 2} tgate {1 0.5 5} inv {1 0.5 6}} {
    test mos-switch-parity-$kind-[lindex $size 2] "a row of $kind cells of [lindex $size 2] fingers is netlisted" {
        set plan [bedtrim::switch_row_plan $kind 2 $size]
        llength [dict get [bedtrim::mos_netlist $plan] lines]
    } [expr {$kind in {nmos pmos} ? 4 : 8}]
}

foreach {kind fingers message} {
    tgate 2 "a switch's finger count must be odd and at least 1, not '2'"
    nmos 2 "a switch's finger count must be odd and at least 1, not '2'"
    pmos 2 "a switch's finger count must be odd and at least 1, not '2'"
    tgate 0 "a switch's finger count must be odd and at least 1, not '0'"
    nmos two "a switch's finger count must be odd and at least 1, not 'two'"
    inv 1 "the finger count must be even and at least 2, not '1'"
    inv 3 "the finger count must be even and at least 2, not '3'"
    inv 0 "the finger count must be even and at least 2, not '0'"
    inv two "the finger count must be even and at least 2, not 'two'"
} {
    test mos-switch-parity-refused-$kind-$fingers "a row of $kind cells of '$fingers' fingers is refused" -body {
        bedtrim::mos_netlist [bedtrim::switch_row_plan $kind 2 [list 1 0.5 $fingers]]
    } -returnCodes error -result "mos_array: $message"
}

test mos-switch-inverter-supply {every strip at either end of an inverter unit is on its supply} {
    set plan [recipe_plan switch_row_inv_4]
    set ends {}
    foreach row [dict get $plan rows] {
        set fingers [lindex $row 0 2]
        foreach unit [lindex $row 1] {
            if {$unit ne "D"} {
                lassign [dict get $plan groups $unit] outer inner
                lappend ends [expr {$fingers % 2 ? $inner : $outer}]-$outer
            }
        }
    }
    lsort -unique $ends
} {VDD-VDD VSS-VSS}

foreach {name kind count message} {
    kind toggle 3 "unknown kind 'toggle', known are tgate, nmos, pmos, inv"
    kind-case Tgate 3 "unknown kind 'Tgate', known are tgate, nmos, pmos, inv"
    kind-empty {} 3 "unknown kind '', known are tgate, nmos, pmos, inv"
    count-zero tgate 0 "the cell count must be a whole number of at least 1, not '0'"
    count-negative nmos -1 "the cell count must be a whole number of at least 1, not '-1'"
    count-text inv eight "the cell count must be a whole number of at least 1, not 'eight'"
    count-fraction tgate 2.5 "the cell count must be a whole number of at least 1, not '2.5'"
    count-empty pmos {} "the cell count must be a whole number of at least 1, not ''"
} {
    test mos-switch-refused-$name "switch_row_plan refuses the kind '$kind' with the count '$count'" -body {
        bedtrim::switch_row_plan $kind $count {1 0.5 1}
    } -returnCodes error -result "switch_row: $message"
}

# The recipes against the hand analysis's design numbers
puts "checking the recipes against analysis/design.tcl"
namespace eval ::hand {}
source [file join $root analysis design.tcl]
set design $::hand::design

# W/L of a design device in um, as group_sizes gives it
proc design_size {device} {
    global design
    return [format %g/%g [expr {[dict get $design ${device}_w] * 1e6}] [expr {[dict get $design ${device}_l] * 1e6}]]
}

foreach {cell device groups} {
    pmos_mirror_bandgap source {A B O}
    pmos_mirror_bandgap cascode {cA cB cO}
    pmos_mirror_2x40 load {A B}
    nmos_pair_40x10 pair {A B}
    nmos_pair_10x10 tail {A B}
} {
    test mos-design-$cell-$device "every $device branch of $cell has the design's $device W/L" {
        set sizes [group_sizes [recipe_plan $cell]]
        lsort -unique [lmap group $groups {lindex [dict get $sizes $group] 2}]
    } [list [design_size $device]]
}

# W/L of every unit of a plan in um as design_size gives it, dummies left out
proc unit_sizes {plan} {
    set sizes {}
    foreach row [dict get $plan rows] {
        lassign $row size units
        lassign $size w l nf
        foreach unit $units {
            if {$unit ne "D"} {
                lappend sizes [format %g/%g [expr {$w * $nf}] $l]
            }
        }
    }
    return [lsort -unique $sizes]
}

foreach cell [concat chopper_quad_input $switch_cells] {
    test mos-design-$cell-switch "every unit of $cell has the design's switch W/L" {
        set sizes [unit_sizes [recipe_plan $cell]]
        puts "$cell: unit W/L $sizes um, design switch [design_size switch] um"
        set sizes
    } [list [design_size switch]]
}

puts "checking mos_netlist"

# Netlist lines of a plan, each split into its name, nets, model and parameters
proc netlist_fields {plan} {
    set netlist [bedtrim::mos_netlist $plan]
    set result {}
    foreach line [dict get $netlist lines] {
        set words [split $line]
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        lappend result [dict create name [lindex $words 0] nets [lrange $words 1 4] model [lindex $words 5] parameters $parameters]
    }
    return $result
}

test mos-netlist-pair-10x10 {the 10/10 pair is typed out one line a unit, drain, gate, source and bulk in order} {
    set netlist [bedtrim::mos_netlist [recipe_plan nmos_pair_10x10]]
    list [dict get $netlist ports] [dict get $netlist lines]
} {{VSS TAIL DA DB GA GB} {{XD_1 VSS VSS VSS VSS sg13_lv_nmos w=5e-6 l=10e-6 ng=2} {XA_2 DA GA TAIL VSS sg13_lv_nmos w=5e-6 l=10e-6 ng=2} {XB_3 DB GB TAIL VSS sg13_lv_nmos w=5e-6 l=10e-6 ng=2} {XB_4 DB GB TAIL VSS sg13_lv_nmos w=5e-6 l=10e-6 ng=2} {XA_5 DA GA TAIL VSS sg13_lv_nmos w=5e-6 l=10e-6 ng=2} {XD_6 VSS VSS VSS VSS sg13_lv_nmos w=5e-6 l=10e-6 ng=2}}}

foreach cell $mos_cells {
    set plan [recipe_plan $cell]

    test mos-netlist-units-$cell "$cell has one line for each unit, with the finger width times the fingers, ng the fingers, and no m=" {
        set wanted {}
        foreach row [dict get $plan rows] {
            lassign $row size units
            lassign $size w l nf
            foreach unit $units {
                lappend wanted [list X$unit [format %ge-6 [expr {$w * $nf}]] ${l}e-6 $nf]
            }
        }
        set found {}
        set multiplied 0
        foreach line [netlist_fields $plan] {
            set parameters [dict get $line parameters]
            regexp {^(X[^_]+)_} [dict get $line name] -> prefix
            lappend found [list $prefix [dict get $parameters w] [dict get $parameters l] [dict get $parameters ng]]
            incr multiplied [dict exists $parameters m]
        }
        list [expr {$found eq $wanted}] [llength $found] $multiplied
    } [list 1 [llength [concat {*}[lmap row [dict get $plan rows] {lindex $row 1}]]] 0]

    test mos-netlist-bulk-$cell "every device of $cell has its bulk on the dummy net and is the plan's kit device" {
        lsort -unique [lmap line [netlist_fields $plan] {list [lindex [dict get $line nets] 3] [dict get $line model]}]
    } [list [list [dict get $plan dummy] [dict get $bedtrim::mos_devices [dict get $plan type]]]]

    test mos-netlist-names-$cell "every device name of $cell is unique" {
        set names [lmap line [netlist_fields $plan] {dict get $line name}]
        expr {[llength $names] == [llength [lsort -unique $names]]}
    } 1
}

# The committed netlists against the writer's output
set netlist_folder [file join $scratch netlists]
set written_cells [concat $mos_cells guard_ring_ntap_10x10 guard_ring_ntap_20x20 guard_ring_ntap_30x30]
exec [info nameofexecutable] [file join $root schematic netlist.tcl] $netlist_folder {*}$written_cells

foreach cell $written_cells {
    test mos-netlist-fresh-$cell "the committed $cell netlist is the writer's output, with no m=" {
        set committed [slurp [file join $root schematic $cell.spice]]
        list [string equal $committed [slurp [file join $netlist_folder $cell.spice]]] [regexp -nocase {\sm\s*=} $committed]
    } {1 0}
}

# The committed netlists of the quads and switch rows against the writer's output
puts "checking the quad and switch row netlists"
set switch_folder [file join $scratch switch_netlists]
set switch_written [concat $quad_cells $switch_cells]
exec [info nameofexecutable] [file join $root schematic netlist.tcl] $switch_folder {*}$switch_written

foreach cell $switch_written {
    set plan [recipe_plan $cell]

    test mos-netlist-fresh-$cell "the committed $cell netlist is the writer's output, with no m=" {
        set committed [slurp [file join $root schematic $cell.spice]]
        list [string equal $committed [slurp [file join $switch_folder $cell.spice]]] [regexp -nocase {\sm\s*=} $committed]
    } {1 0}

    test mos-netlist-units-$cell "$cell has one line for each unit, with the finger width times the fingers and ng the fingers" {
        set wanted {}
        foreach row [dict get $plan rows] {
            lassign $row size units
            lassign $size w l nf
            foreach unit $units {
                lappend wanted [list X$unit [format %ge-6 [expr {$w * $nf}]] ${l}e-6 $nf]
            }
        }
        set found {}
        foreach line [netlist_fields $plan] {
            set parameters [dict get $line parameters]
            regexp {^(X[^_]+)_} [dict get $line name] -> prefix
            lappend found [list $prefix [dict get $parameters w] [dict get $parameters l] [dict get $parameters ng]]
        }
        list [expr {$found eq $wanted}] [llength $found]
    } [list 1 [llength [concat {*}[lmap row [dict get $plan rows] {lindex $row 1}]]]]

    test mos-netlist-bulk-$cell "every nmos of $cell has its bulk on VSS and every pmos on VDD" {
        lsort -unique [lmap line [netlist_fields $plan] {list [dict get $line model] [lindex [dict get $line nets] 3]}]
    } [expr {$cell eq "switch_row_nmos_14" ? {{sg13_lv_nmos VSS}} : {{sg13_lv_nmos VSS} {sg13_lv_pmos VDD}}}]

    test mos-netlist-names-$cell "every device name of $cell is unique" {
        set names [lmap line [netlist_fields $plan] {dict get $line name}]
        expr {[llength $names] == [llength [lsort -unique $names]]}
    } 1
}

# Paths of a quad as its netlist joins them
foreach cell $quad_cells {
    test mos-netlist-paths-$cell "$cell joins each IN to each OUT through two nmos units on a phase and two pmos units on its complement" {
        set paths [dict create]
        foreach line [netlist_fields [recipe_plan $cell]] {
            lassign [dict get $line nets] drain gate source
            if {$gate ni {VSS VDD}} {
                dict incr paths "[dict get $line model] $gate [lsort [list $drain $source]]"
            }
        }
        lmap key [lsort [dict keys $paths]] {list $key [dict get $paths $key]}
    } {{{sg13_lv_nmos PHI1 IN1 OUT1} 2} {{sg13_lv_nmos PHI1 IN2 OUT2} 2} {{sg13_lv_nmos PHI2 IN1 OUT2} 2} {{sg13_lv_nmos PHI2 IN2 OUT1} 2} {{sg13_lv_pmos PHI1_N IN1 OUT1} 2} {{sg13_lv_pmos PHI1_N IN2 OUT2} 2} {{sg13_lv_pmos PHI2_N IN1 OUT2} 2} {{sg13_lv_pmos PHI2_N IN2 OUT1} 2}}
}

# Drawing with Magic's cell commands recorded as well. A unit's box is taken from its strips,
# as the kit's generator draws them about the unit's origin.
puts "checking the drawing of every MOS cell"
namespace eval ::magic {
    variable made {}
    variable instances {}
    variable selected {}
    variable serial 0
}

proc ::magic::cellname {list what args} {
    variable made
    variable instances
    switch -- $what {
        self {return top}
        children {return [dict keys $made]}
        childinst {return [lmap instance $instances {lindex $instance 0}]}
    }
    error "cellname stub: no '$what'"
}

proc ::magic::gencell {generator instance args} {
    variable made
    variable instances
    variable serial
    set cell [namespace tail $generator]_[incr serial]
    dict set made $cell [list [dict get $args w] [dict get $args l] [dict get $args nf]]
    lappend instances [list $instance $cell 0 0]
}

proc ::magic::getcell {name args} {
    variable current
    variable cells
    variable instances
    variable serial
    lassign $current x y
    lappend cells [list $name $x $y]
    lappend instances [list ${name}_[incr serial] $name $x $y]
}

proc ::magic::select {what args} {
    variable selected
    set selected [expr {$what eq "cell" ? [lindex $args 0] : {}}]
}

proc ::magic::delete {} {
    variable instances
    variable selected
    set instances [lsearch -all -inline -not -index 0 -exact $instances $selected]
}

rename ::magic::box ::magic::box_recorded
proc ::magic::box {args} {
    variable instances
    variable selected
    variable made
    if {$args ne "values"} {
        return [box_recorded {*}$args]
    }
    lassign [lsearch -inline -index 0 -exact $instances $selected] - cell x y
    set size [dict get $made $cell]
    set strips [bedtrim::mos_strips $size]
    set half [expr {[lindex $size 0] / 2.0}]
    return [list [expr {$x + [lindex $strips 0] - 0.38}] [expr {$y - $half - 0.3}] [expr {$x + [lindex $strips end] + 0.38}] [expr {$y + $half + 0.4}]]
}

# Draw a cell afresh and return its ports
proc draw_cell {cell} {
    forget_drawing
    set ::magic::instances {}
    set ::magic::made {}
    set bedtrim::mos_cells {}
    return [bedtrim::mos_draw [recipe_plan $cell]]
}

foreach cell $mos_cells {
    set plan [recipe_plan $cell]

    test mos-drawing-ports-$cell "$cell labels one metal3 port for each net, in the netlist's order" {
        set ports [draw_cell $cell]
        set labels [lmap label $::magic::labels {lrange $label 0 1}]
        list [expr {$ports eq [dict get [bedtrim::mos_netlist $plan] ports]}] [lsort -unique [lmap label $labels {lindex $label 1}]] \
            [expr {[lmap label $labels {lindex $label 0}] eq $ports}]
    } {1 m3 1}

    test mos-drawing-centroids-$cell "every group of $cell, cascodes too, has its drawn centroid on one centre" {
        draw_cell $cell
        set places {}
        set index 0
        foreach row [dict get $plan rows] {
            foreach unit [lindex $row 1] {
                lassign [lindex $::magic::instances $index] - - x y
                if {$unit ne "D"} {
                    lappend places [list $y $x $unit]
                }
                incr index
            }
        }
        set centroids [bedtrim::group_centroids $places 1.0 1.0]
        lassign [dict get $centroids [lindex [dict keys $centroids] 0]] - x y
        list [llength $::magic::instances] [off_point $centroids $x $y]
    } [list [llength [concat {*}[lmap row [dict get $plan rows] {lindex $row 1}]]] {}]

    test mos-drawing-taps-$cell "$cell draws its ring and tap strips in the tap of its own well" {
        draw_cell $cell
        list [expr {[llength [shapes_on psd]] > 0}] [expr {[llength [shapes_on nsd]] > 0}] [expr {[llength [shapes_on nwell]] > 0}]
    } [expr {[dict get $plan type] eq "pmos" ? {0 1 1} : {1 0 0}}]
}

# Quads and switch rows drawn with the recorded commands
puts "checking the drawing of the quads and switch rows"

foreach cell $switch_written {
    set plan [recipe_plan $cell]

    test mos-drawing-ports-$cell "$cell labels one metal3 port for each net, in the netlist's order" {
        set ports [draw_cell $cell]
        set labels [lmap label $::magic::labels {lrange $label 0 1}]
        list [lsort -unique [lmap label $labels {lindex $label 1}]] [expr {[lmap label $labels {lindex $label 0}] eq $ports}] $ports
    } [list m3 1 [dict get [bedtrim::mos_netlist $plan] ports]]

    test mos-drawing-taps-$cell "$cell draws the taps and wells of its rows" {
        draw_cell $cell
        list [expr {[llength [shapes_on psd]] > 0}] [expr {[llength [shapes_on nsd]] > 0}] [expr {[llength [shapes_on nwell]] > 0}]
    } [expr {$cell eq "switch_row_nmos_14" ? {1 0 0} : {1 1 1}}]
}

foreach cell $quad_cells {
    set plan [recipe_plan $cell]

    test mos-drawing-centroids-$cell "every group of $cell has its drawn centroid on the centre of its row, and both rows share one axis" {
        draw_cell $cell
        set places {}
        set index 0
        foreach row [dict get $plan rows] {
            foreach unit [lindex $row 1] {
                lassign [lindex $::magic::instances $index] - - x y
                if {$unit ne "D"} {
                    lappend places [list $y $x $unit]
                }
                incr index
            }
        }
        set off {}
        set axes {}
        foreach type {N P} {
            set centroids [bedtrim::group_centroids [lsearch -all -inline -glob -index 2 $places $type*] 1.0 1.0]
            lassign [dict get $centroids ${type}1] - x y
            lappend off {*}[off_point $centroids $x $y]
            lappend axes [format %.6f $x]
        }
        list [llength $::magic::instances] $off [llength [lsort -unique $axes]]
    } {20 {} 1}
}

# Metal1 run of each group's strips down to their tracks and of its gates up to theirs, in um,
# taken from the recorded drawing
proc drawn_runs {plan} {
    set m1 [shapes_on m1]
    set strips [dict create]
    set gates [dict create]
    set index 0
    foreach row [dict get $plan rows] {
        lassign $row size units
        lassign $size w l nf
        set offsets [bedtrim::mos_strips $size]
        foreach unit $units {
            lassign [lindex $::magic::instances $index] - - x y
            incr index
            if {$unit eq "D"} {
                continue
            }

            # Match each strip by its centre and its top at the unit's diffusion
            set top [expr {$y - $w / 2.0 + $bedtrim::mos_strip_inset}]
            set found 0
            foreach offset $offsets {
                foreach shape $m1 {
                    lassign $shape x0 y0 x1 y1
                    if {abs(($x0 + $x1) / 2.0 - $x - $offset) < 0.003 && abs($y1 - $top) < 0.003} {
                        dict lappend strips $unit [expr {$y1 - $y0}]
                        incr found
                    }
                }
            }
            if {$found != $nf + 1} {
                error "unit $unit at ($x, $y) has $found strips drawn, not [expr {$nf + 1}]"
            }

            # Match the gate's riser by its centre, its width and its foot on the gate bar
            set foot [expr {$y + $w / 2.0 + [lindex $bedtrim::mos_gate_bar 0]}]
            set centre [expr {$x + ([lindex $offsets 0] + [lindex $offsets 1]) / 2.0}]
            foreach shape $m1 {
                lassign $shape x0 y0 x1 y1
                if {abs(($x0 + $x1) / 2.0 - $centre) < 0.003 && abs($x1 - $x0 - 0.34) < 0.003 && abs($y0 - $foot) < 0.003} {
                    dict lappend gates $unit [expr {$y1 - $y0}]
                }
            }
        }
    }

    # Sum the pieces of each group
    set result [dict create]
    foreach kind {strips gates} {
        dict for {unit pieces} [set $kind] {
            dict set result $kind $unit [tcl::mathop::+ {*}$pieces]
        }
    }
    return $result
}

foreach cell $quad_cells {
    set plan [recipe_plan $cell]

    test mos-drawing-runs-$cell "every path of $cell runs as much metal1 down to its tracks, and both phases as much up to theirs" {
        draw_cell $cell
        set runs [drawn_runs $plan]
        set paths {}
        foreach path {1 2 3 4} {
            lappend paths [format %.3f [expr {[dict get $runs strips N$path] + [dict get $runs strips P$path]}]]
        }
        set phases {}
        foreach pair {{1 2} {3 4}} {
            set total 0.0
            foreach path $pair {
                set total [expr {$total + [dict get $runs gates N$path] + [dict get $runs gates P$path]}]
            }
            lappend phases [format %.3f $total]
        }
        puts "$cell: drawn strip run of paths 1 to 4 $paths um, gate run of phases 1 and 2 $phases um"
        list [llength [lsort -unique $paths]] [llength [lsort -unique $phases]]
    } {1 1}
}

# Runs that the matching tells apart, so that equal runs above mean something
test mos-drawing-runs-unequal {a quad drawn with one nmos track a signal, VSS IN1 OUT1 OUT2 IN2 from the bottom, runs unequal metal1 on all four paths} {
    set plan [row_option [recipe_plan chopper_quad_input] 0 below {VSS IN1 OUT1 OUT2 IN2}]
    forget_drawing
    set ::magic::instances {}
    set ::magic::made {}
    set bedtrim::mos_cells {}
    bedtrim::mos_draw $plan
    set runs [drawn_runs $plan]
    set paths [lmap path {1 2 3 4} {format %.3f [expr {[dict get $runs strips N$path] + [dict get $runs strips P$path]}]}]
    puts "nmos row of one track a signal: drawn strip run of paths 1 to 4 $paths um"
    llength [lsort -unique $paths]
} 4

foreach {name size} {even {1 0.5 2} zero {1 0.5 0} text {1 0.5 one}} {
    test mos-drawing-quad-refused-$name "a quad of $size units is refused before anything is drawn" -body {
        forget_drawing
        set ::magic::instances {}
        set ::magic::made {}
        set bedtrim::mos_cells {}
        list [catch {bedtrim::chopper_quad $size} message] $message [llength $::magic::shapes] [llength $::magic::instances]
    } -result [list 1 "mos_array: a switch's finger count must be odd and at least 1, not '[lindex $size 2]'" 0 0]
}

# Monte Carlo rows of the sign-off against the hand analysis
puts "checking the Monte Carlo rows of signoff/primitives.toml"

# Rows of the [[spec]] tables of a TOML text, each by its name
proc spec_rows {text} {
    set blocks {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            set inside [expr {$line eq {[[spec]]}}]
            if {$inside} {
                lappend blocks [dict create line $number]
            }
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "line $number: cannot read '$line' in a \[\[spec\]\] table"
        }
        regexp {^"(.*)"$} $value -> value
        lset blocks end [dict replace [lindex $blocks end] $key $value]
    }
    set rows [dict create]
    foreach block $blocks {
        if {![dict exists $block name]} {
            error "line [dict get $block line]: a \[\[spec\]\] table without a name"
        }
        dict set rows [dict get $block name] $block
    }
    return $rows
}

# The max of one named row, a number or an error
proc spec_max {rows name} {
    if {![dict exists $rows $name]} {
        error "no \[\[spec\]\] row named $name"
    }
    set row [dict get $rows $name]
    if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
        error "the $name row has no max that is a number"
    }
    return [dict get $row max]
}

# Tell whether a value lies within a fraction of a target, rounding aside
proc within {value target fraction} {
    expr {abs($value / $target - 1.0) <= $fraction + 1e-12}
}

test mos-spec-within-limit {0.1 % either side of a target is within, 0.11 % is not} {
    list [within 1.0010 1.0 0.001] [within 0.9990 1.0 0.001] [within 1.0011 1.0 0.001] [within 0.9989 1.0 0.001]
} {1 1 0 0}

set toml [slurp [file join $root signoff primitives.toml]]

foreach {name text message} {
    missing "\[\[spec\]\]\nname = \"mirror_mc\"\nmax = 0.3245\n" "no \[\[spec\]\] row named pair_mc"
    garbled-max "\[\[spec\]\]\nname = \"pair_mc\"\nmax = \"1050.7\"uV\n" "the pair_mc row has no max that is a number"
    no-max "\[\[spec\]\]\nname = \"pair_mc\"\nunit = \"uV\"\n" "the pair_mc row has no max that is a number"
    garbled-line "\[\[spec\]\]\nname = \"pair_mc\"\nmax 1050.7\n" "line 3: cannot read 'max 1050.7' in a \[\[spec\]\] table"
    no-name "\[\[spec\]\]\nmax = 1050.7\n" "line 1: a \[\[spec\]\] table without a name"
    other-table "\[\[cell\]\]\nname = \"pair_mc\"\nmax = 1050.7\n" "no \[\[spec\]\] row named pair_mc"
} {
    test mos-spec-refused-$name "a TOML text with the pair_mc row $name is refused" -body {
        spec_max [spec_rows $text] pair_mc
    } -returnCodes error -result $message
}

# Figures of the hand analysis, made as analysis/run.tcl makes them, once
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $root analysis analysis.tcl]

proc hand_figures {} {
    global hand_figures
    if {[info exists hand_figures]} {
        return $hand_figures
    }
    set design [hand::sized]
    set source [hand::mos pmos [dict get $design source_w] [dict get $design source_l] [dict get $design i_branch] [dict get $design main_vsd] tt]
    set gm_id [dict get $source gm_id]
    set k [expr {300.0 * [hand::k_sigma $design $gm_id]}]
    set area [expr {[dict get $design pair_w] * [dict get $design pair_l] * 1e12}]
    set offset [expr {3.0 * sqrt(2.0) * [dict get [hand::mos_mismatch nmos] avt] / sqrt($area) * 1e6}]
    puts [format {hand analysis: K 3 sigma %.4f %% at gm/ID %.3f, pair offset 3 sigma %.1f uV over %.0f um2} $k $gm_id $offset $area]
    set hand_figures [dict create mirror_mc $k pair_mc $offset]
    return $hand_figures
}

foreach {name unit what} {mirror_mc % "K's 3 sigma" pair_mc uV "the pair's 3 sigma offset"} {
    test mos-spec-$name "the $name max is $what from the hand analysis times 1.27, within 0.1 %" {
        set rows [spec_rows $toml]
        set max [spec_max $rows $name]
        set wanted [expr {[dict get [hand_figures] $name] * 1.27}]
        puts [format {%s: max %s %s, hand figure times 1.27 %.4f %s} $name $max $unit $wanted $unit]
        list [dict get $rows $name unit] [within $max $wanted 0.001]
    } [list $unit 1]
}

cleanupTests
