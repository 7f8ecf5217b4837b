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
