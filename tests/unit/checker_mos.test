# Layout checker on small MOS cases

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {read groups ring cell} {
    source [file join $root check $part.tcl]
}
set cases [file join $root tests cases mos]
set scratch [file join $root build checker_mos_test]
file delete -force $scratch
file mkdir $scratch

# Read and write whole files
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A flat layout with no shapes, for the cases that need no ring
set empty_mag [file join $scratch empty.mag]
spill $empty_mag "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< end >>\n"

# Check a case from the case folder, with its inputs replaced where given
proc run_case {name args} {
    global cases empty_mag
    set options [dict merge [list ext [file join $cases $name.ext] spice [file join $cases $name.spice] mag $empty_mag] $args]
    set result [checker::check_cell $name [dict get $options ext] [dict get $options mag] [dict get $options spice]]
    puts "case $name: [lindex [dict get $result lines] end]"
    return $result
}

# Lines of a report that match a pattern
proc lines_with {result pattern} {
    set found {}
    foreach line [dict get $result lines] {
        set line [string trim $line]
        if {[string match $pattern $line]} {
            lappend found $line
        }
    }
    return $found
}

proc verdict {result} {
    regexp {: (PASS|FAIL)} [lindex [dict get $result lines] end] -> word
    return $word
}

# Write a case's extraction into the scratch folder without the lines that match a pattern
proc without {name from pattern} {
    global cases scratch
    set lines [split [string trimright [slurp [file join $cases $from.ext]] \n] \n]
    set path [file join $scratch $name.ext]
    spill $path "[join [lsearch -all -inline -not -glob $lines $pattern] \n]\n"
    return $path
}

set group_a "sg13_lv_nmos G=GA D/S=DA,S bulk=VSS"
set group_b "sg13_lv_nmos G=GB D/S=DB,S bulk=VSS"

# Centroid limit
puts "checking the 0.01 um bound on an ABBA pair"

test mos-pair-at {a pair whose A group sits 20 nm right, 0.0100 um off the common centre, passes} {
    set result [run_case pair_at]
    concat [verdict $result] [lines_with $result "common centre*"] [lines_with $result "group*(fixed)*"]
} [list PASS "common centre of the sg13_lv_nmos 1.000x0.130 groups (1.260, 0.000) um over 4 units" \
    "group $group_a (fixed): 2 units, centroid (1.270, 0.000) um, offset 0.0100 um" \
    "group $group_b (fixed): 2 units, centroid (1.250, 0.000) um, offset 0.0100 um"]

test mos-pair-past {a pair whose A group sits 21 nm right, 0.0105 um off the common centre, fails on both groups} {
    set result [run_case pair_past]
    list [verdict $result] [lines_with $result "FAIL*"]
} [list FAIL [list "FAIL group $group_a is 0.0105 um off the common centre, over 0.01 um" \
    "FAIL group $group_b is 0.0105 um off the common centre, over 0.01 um"]]

# Unequal branches in both orders
puts "checking branches of one and two units in both orders"
foreach {name lone pair} [list unequal_ab $group_a $group_b unequal_ba $group_b $group_a] {
    test mos-$name "the lone unit of branches of one and two units is the worst group in $name" {
        set result [run_case $name]
        list [verdict $result] [lines_with $result "FAIL*"] [lines_with $result "worst fixed group*"] [lines_with $result "group $pair (fixed)*"]
    } [list FAIL [list "FAIL group $lone is 0.0120 um off the common centre, over 0.01 um"] \
        [list "worst fixed group $lone at 0.0120 um (limit 0.01 um)"] \
        [list "group $pair (fixed): 2 units, centroid (1.000, 0.000) um, offset 0.0060 um"]]
}

# Dummies at the row ends
puts "checking the dummies at the ends of MOS rows"

test mos-row-nmos {an nmos row with a dummy at both ends passes, and its row is checked} {
    set result [run_case nmos_row]
    concat [verdict $result] [lines_with $result "*row at*"] [lines_with $result "MOS rows*"]
} {PASS {sg13_lv_nmos row at y = 0.000 um: 6 devices from x = 0.000 to 2.500 um, a dummy at both ends} {MOS rows: 1, of which 1 with a dummy at both ends (2 MOS dummies in the schematic)}}

foreach {side x at} {left 0 0.500 right 500 2.000} {
    test mos-row-nmos-no-$side "an nmos row without its $side dummy fails at that end" {
        set path [without nmos_no_$side nmos_row "device msubckt sg13_lv_nmos $x 0 *"]
        set result [run_case nmos_row ext $path]
        list [verdict $result] [lines_with $result "FAIL*"]
    } [list FAIL [list "FAIL group sg13_lv_nmos G=VSS D/S=VSS,VSS bulk=VSS has 1 unit in the layout and 2 in the schematic" \
        "FAIL missing dummy at the $side end of the sg13_lv_nmos row at y = 0.000 um: the device at ($at, 0.000) um has D=DA, G=GA, S=S, not all on VSS"]]
}

# A pmos row keeps its dummies on VDD, the net of its n-well and of its sources
test mos-row-pmos {a pmos row with a dummy on VDD at both ends passes, and its row is checked} {
    set result [run_case pmos_row]
    concat [verdict $result] [lines_with $result "*row at*"] [lines_with $result "MOS rows*"]
} {PASS {sg13_lv_pmos row at y = 0.000 um: 6 devices from x = 0.000 to 2.500 um, a dummy at both ends} {MOS rows: 1, of which 1 with a dummy at both ends (2 MOS dummies in the schematic)}}

foreach {side x} {left 0 right 500} {
    test mos-row-pmos-no-$side "a pmos row without its $side dummy fails at that end" {
        set path [without pmos_no_$side pmos_row "device msubckt sg13_lv_pmos $x 0 *"]
        set result [run_case pmos_row ext $path]
        list [verdict $result] [llength [lines_with $result "FAIL missing dummy at the $side end of the sg13_lv_pmos row at y = 0.000 um*"]]
    } {FAIL 1}
}

foreach type {nmos pmos} {
    test mos-row-$type-swapped "a $type row whose end units trade places with the dummies fails at both ends" {
        set result [run_case ${type}_row ext [file join $cases ${type}_swapped.ext]]
        list [verdict $result] [llength [lines_with $result "FAIL*"]] \
            [llength [lines_with $result "FAIL missing dummy at the left end of the sg13_lv_$type row at y = 0.000 um: the device at (0.000, 0.000) um has D=DA, G=*"]] \
            [llength [lines_with $result "FAIL missing dummy at the right end of the sg13_lv_$type row at y = 0.000 um: the device at (2.500, 0.000) um has D=DA, G=*"]]
    } {FAIL 2 1 1}
}

# Truncated, garbled and missing extractions
puts "checking truncated and garbled extractions"
set row_text [slurp [file join $cases nmos_row.ext]]

test mos-ext-truncated {an extraction cut inside its last line fails as truncated} {
    set path [file join $scratch truncated.ext]
    spill $path [string range $row_text 0 end-30]
    set result [run_case nmos_row ext $path]
    list [verdict $result] [lines_with $result "FAIL*"]
} [list FAIL [list "FAIL the checker could not run: [file join $scratch truncated.ext]: the last line has no end, so the extraction file is truncated"]]

test mos-ext-truncated-line {an extraction that lost its last whole line fails on the dummy count and the right end} {
    set path [file join $scratch truncated_line.ext]
    set lines [split [string trimright $row_text \n] \n]
    spill $path "[join [lrange $lines 0 end-1] \n]\n"
    set result [run_case nmos_row ext $path]
    list [verdict $result] [llength [lines_with $result "FAIL*has 1 unit in the layout and 2 in the schematic"]] \
        [llength [lines_with $result "FAIL missing dummy at the right end*"]]
} {FAIL 1 1}

test mos-ext-empty {an empty extraction fails} {
    set path [file join $scratch empty.ext]
    spill $path ""
    set result [run_case nmos_row ext $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch empty.ext]: the extraction file is empty"]

test mos-ext-missing {a missing extraction fails with its path} {
    set result [run_case nmos_row ext [file join $scratch nothing.ext]]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: no extraction file [file join $scratch nothing.ext]"]

foreach {name map message} {
    terminal {"\"DA\" 200 13600,536 \"S\" 200 13600,536" "\"DA\" 200 13600,536"} "line 9: a sg13_lv_nmos device needs a substrate and 3 terminals (10 fields), and the line has 7"
    width {"sg13_lv_nmos 100 0 101 1 l=26 w=200" "sg13_lv_nmos 100 0 101 1 l=26 w=2O0"} "line 9: cannot read w=2O0 of a sg13_lv_nmos device"
    length {"sg13_lv_nmos 100 0 101 1 l=26 w=200" "sg13_lv_nmos 100 0 101 1 w=200"} "line 9: a sg13_lv_nmos device needs l=, and the line has none"
    position {"sg13_lv_nmos 100 0 101 1" "sg13_lv_nmos 100 0.5 101 1"} "line 9: cannot read the device position in 'device msubckt sg13_lv_nmos 100 0.5 101 1 l=26 w=200 \"VSS\" \"GA\" 52 0 \"DA\" 200 13600,536 \"S\" 200 13600,536'"
    model {"msubckt sg13_lv_nmos 100 0" "msubckt sg13_lv_nmosx 100 0"} "line 9: unknown device model 'sg13_lv_nmosx', the checker knows npn13G2, sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, rppd, rsil, rhigh and cap_cmim"
    kit {"tech ihp-sg13g2" "tech nokit"} ": the extraction is for the technology 'nokit', and the checker reads ihp-sg13g2 only"
    scale {"scale 1000 1 0.5\n" ""} "line 7: a device comes before the scale line"
} {
    test mos-ext-garbled-$name "an extraction garbled in its $name is refused" {
        set path [file join $scratch garbled_$name.ext]
        lassign $map old new
        if {[string first $old $row_text] < 0} {
            error "nmos_row.ext holds no '$old'"
        }
        spill $path [string map [list $old $new] $row_text]
        set result [run_case nmos_row ext $path]
        list [verdict $result] [lines_with $result "FAIL*"]
    } [list FAIL [list "FAIL the checker could not run: [file join $scratch garbled_$name.ext][expr {$name eq "kit" ? "" : " "}]$message"]]
}

# Two finger sizes
puts "checking two finger sizes in one cell"
set main_centre "common centre of the sg13_lv_nmos 1.000x0.130 groups (1.250, 0.000) um over 4 units"

foreach {name cascode where} {families_ab "(6.250, 2.000)" "right and above, listed after the pair" families_ba "(-3.750, -2.000)" "left and below, listed before the pair"} {
    test mos-$name "cascodes of another finger size $where form a family of their own and leave the pair's centre" {
        set result [run_case $name]
        concat [verdict $result] [lines_with $result "common centre*"] [lines_with $result "group*PC*(fixed)*"]
    } [list PASS $main_centre "common centre of the sg13_lv_nmos 2.000x0.500 groups $cascode um over 4 units" \
        "group sg13_lv_nmos G=PC D/S=DA,XA bulk=VSS (fixed): 2 units, centroid $cascode um, offset 0.0000 um" \
        "group sg13_lv_nmos G=PC D/S=DB,XB bulk=VSS (fixed): 2 units, centroid $cascode um, offset 0.0000 um"]
}

test mos-families-off {a cascode group 25 nm off fails its own family and leaves the pair passing} {
    set result [run_case families_off]
    list [verdict $result] [lines_with $result "FAIL*"] [lines_with $result "common centre*1.000x0.130*"] [lines_with $result "group*G=G?*(fixed)*"]
} [list FAIL [list "FAIL group sg13_lv_nmos G=PC D/S=DA,XA bulk=VSS is 0.0125 um off the common centre, over 0.01 um" \
    "FAIL group sg13_lv_nmos G=PC D/S=DB,XB bulk=VSS is 0.0125 um off the common centre, over 0.01 um"] \
    [list $main_centre] \
    [list "group $group_a (fixed): 2 units, centroid (1.250, 0.000) um, offset 0.0000 um" \
        "group $group_b (fixed): 2 units, centroid (1.250, 0.000) um, offset 0.0000 um"]]

test mos-families-one-size {the cascodes given the pair's finger size join its family and pull every group 2.69 um off} {
    set path [file join $scratch families_one_size.ext]
    spill $path [string map {"l=100 w=400" "l=26 w=200" "\" 400 13600" "\" 200 13600"} [slurp [file join $cases families_ab.ext]]]
    set spice [file join $scratch families_one_size.spice]
    spill $spice [string map {"w=4u l=0.5u ng=2" "w=2u l=0.13u ng=2" "w=2u l=0.5u ng=1" "w=1u l=0.13u ng=1"} [slurp [file join $cases families_ab.spice]]]
    set result [run_case families_ab ext $path spice $spice]
    list [verdict $result] [lines_with $result "common centre*"] [llength [lines_with $result "FAIL*is 2.6926 um off the common centre*"]]
} {FAIL {{common centre of the sg13_lv_nmos 1.000x0.130 groups (3.750, 1.000) um over 8 units}} 4}

# Chopper quads, one path moved to the 0.01 um bound and just past it
puts "checking the 0.01 um bound on chopper quads"

set quad_groups {
    1 {sg13_lv_nmos G=PHI1 D/S=IN1,OUT1 bulk=VSS} 2 {sg13_lv_nmos G=PHI1 D/S=IN2,OUT2 bulk=VSS}
    3 {sg13_lv_nmos G=PHI2 D/S=IN1,OUT2 bulk=VSS} 4 {sg13_lv_nmos G=PHI2 D/S=IN2,OUT1 bulk=VSS}
}
set quad_complements {
    1 {sg13_lv_pmos G=PHI1_N D/S=IN1,OUT1 bulk=VDD} 2 {sg13_lv_pmos G=PHI1_N D/S=IN2,OUT2 bulk=VDD}
    3 {sg13_lv_pmos G=PHI2_N D/S=IN1,OUT2 bulk=VDD} 4 {sg13_lv_pmos G=PHI2_N D/S=IN2,OUT1 bulk=VDD}
}
set quad_centres [list "common centre of the sg13_lv_nmos 1.000x0.500 groups (6.753, 0.000) um over 8 units" \
    "common centre of the sg13_lv_pmos 1.000x0.500 groups (6.753, 10.000) um over 8 units"]

# Write a case with its device lines, or its netlist's unit lines, in the reverse order
proc reversed {name from} {
    global cases scratch
    foreach {extension pattern} {ext {device *} spice {X*}} {
        set lines [split [string trimright [slurp [file join $cases $from.$extension]] \n] \n]
        set first [lsearch -glob $lines $pattern]
        set last [lindex [lsearch -all -glob $lines $pattern] end]
        set turned [concat [lrange $lines 0 [expr {$first - 1}]] [lreverse [lrange $lines $first $last]] [lrange $lines [expr {$last + 1}] end]]
        spill [file join $scratch $name.$extension] "[join $turned \n]\n"
    }
    return [list ext [file join $scratch $name.ext] spice [file join $scratch $name.spice]]
}

test mos-quad-centred {a quad with every path in place passes with every group on its row's centre} {
    set result [run_case quad_centred]
    list [verdict $result] [lines_with $result "common centre*"] [llength [lines_with $result "group*(fixed)*offset 0.0000 um"]] \
        [lines_with $result "worst fixed group*"]
} [list PASS [list "common centre of the sg13_lv_nmos 1.000x0.500 groups (6.750, 0.000) um over 8 units" \
    "common centre of the sg13_lv_pmos 1.000x0.500 groups (6.750, 10.000) um over 8 units"] 8 \
    [list "worst fixed group [dict get $quad_groups 1] at 0.0000 um (limit 0.01 um)"]]

foreach {order path} {first 1 last 4} {
    set group [dict get $quad_groups $path]
    set complement [dict get $quad_complements $path]

    test mos-quad-$order-at "a quad whose path $path, listed $order, sits 13.3 nm right, 0.0100 um off its rows' centres, passes" {
        set result [run_case quad_${order}_at]
        list [verdict $result] [lines_with $result "common centre*"] \
            [lines_with $result "group*(fixed)*offset 0.0100 um"] [llength [lines_with $result "group*(fixed)*offset 0.0033 um"]] \
            [lines_with $result "worst fixed group*"]
    } [list PASS $quad_centres \
        [list "group $group (fixed): 2 units, centroid (6.763, 0.000) um, offset 0.0100 um" \
            "group $complement (fixed): 2 units, centroid (6.763, 10.000) um, offset 0.0100 um"] 6 \
        [list "worst fixed group $group at 0.0100 um (limit 0.01 um)"]]

    test mos-quad-$order-past "a quad whose path $path, listed $order, sits 13.7 nm right, 0.0103 um off, fails on that path only" {
        set result [run_case quad_${order}_past]
        list [verdict $result] [lines_with $result "FAIL*"] [lines_with $result "worst fixed group*"] \
            [llength [lines_with $result "group*(fixed)*offset 0.0034 um"]]
    } [list FAIL [list "FAIL group $group is 0.0103 um off the common centre, over 0.01 um" \
        "FAIL group $complement is 0.0103 um off the common centre, over 0.01 um"] \
        [list "worst fixed group $group at 0.0103 um (limit 0.01 um)"] 6]

    # The same devices and units listed from the other end. Only the device count names the
    # models in the order first seen.
    test mos-quad-$order-past-reversed "the quad with path $path moved gives the same report with its devices and units listed in the reverse order" {
        set forward [dict get [run_case quad_${order}_past] lines]
        set result [run_case quad_${order}_past {*}[reversed quad_${order}_past_reversed quad_${order}_past]]
        list [verdict $result] [expr {[lrange [dict get $result lines] 1 end] eq [lrange $forward 1 end]}] \
            [llength [lines_with $result "FAIL*"]] [lines_with $result "20 devices*"]
    } {FAIL 1 2 {{20 devices (10 sg13_lv_pmos, 10 sg13_lv_nmos), layout unit 0.000333333 um, positions are the corners that Magic gives each device}}}

    test mos-quad-$order-at-reversed "the quad with path $path at the bound passes with its devices and units listed in the reverse order" {
        set forward [dict get [run_case quad_${order}_at] lines]
        set result [run_case quad_${order}_at {*}[reversed quad_${order}_at_reversed quad_${order}_at]]
        list [verdict $result] [expr {[lrange [dict get $result lines] 1 end] eq [lrange $forward 1 end]}]
    } {PASS 1}
}

# Dummies of the quad's rows
foreach {name pattern message} {
    nmos-left "device msubckt sg13_lv_nmos 0 0 *"
        "missing dummy at the left end of the sg13_lv_nmos row at y = 0.000 um: the device at (1.500, 0.000) um has D=OUT1, G=PHI1, S=IN1, not all on VSS"
    pmos-right "device msubckt sg13_lv_pmos 40500 30000 *"
        "missing dummy at the right end of the sg13_lv_pmos row at y = 10.000 um: the device at (12.000, 10.000) um has D=OUT1, G=PHI1_N, S=IN1, not all on VDD"
} {
    test mos-quad-no-dummy-$name "a quad without its $name dummy fails at that end" {
        set path [without quad_no_$name quad_centred $pattern]
        set result [run_case quad_centred ext $path]
        list [verdict $result] [llength [lines_with $result "FAIL*has 1 unit in the layout and 2 in the schematic"]] [lines_with $result "FAIL missing dummy*"]
    } [list FAIL 1 [list "FAIL $message"]]
}

# Garbled and missing quad inputs
set quad_text [slurp [file join $cases quad_centred.ext]]

foreach {name old new message} {
    scale "scale 1000 1 0.03333333333333333" "scale 1000 1 0.0333x" "line 5: cannot read the length scale in 'scale 1000 1 0.0333x'"
    width "l=1500 w=3000" "l=1500 w=3OOO" "line 9: cannot read w=3OOO of a sg13_lv_nmos device"
    terminal "\"IN1\" 3000 13600,536\n" "\n" "line 10: a sg13_lv_nmos device needs a substrate and 3 terminals (10 fields), and the line has 7"
} {
    test mos-quad-garbled-$name "a quad extraction garbled in its $name is refused" {
        if {[string first $old $quad_text] < 0} {
            error "quad_centred.ext holds no '$old'"
        }
        set path [file join $scratch quad_garbled_$name.ext]
        spill $path [string map [list $old $new] $quad_text]
        set result [run_case quad_centred ext $path]
        list [verdict $result] [lines_with $result "FAIL*"]
    } [list FAIL [list "FAIL the checker could not run: [file join $scratch quad_garbled_$name.ext] $message"]]
}

test mos-quad-no-schematic {a quad without its netlist fails with the netlist's path} {
    set result [run_case quad_centred spice [file join $scratch nothing.spice]]
    list [verdict $result] [lines_with $result "FAIL*"]
} [list FAIL [list "FAIL the checker could not run: no schematic file [file join $scratch nothing.spice]"]]

# Switch rows, whose groups stand alone
puts "checking a row of transmission gates alone and as matched"
set alone "the cell's groups stand alone, so no common centre is checked"

# Run a case with the centroid check set, and set it back after
proc run_centred {centred name args} {
    set checker::centred $centred
    try {
        return [run_case $name {*}$args]
    } finally {
        set checker::centred 1
    }
}

test mos-switch-alone {a row of three transmission gates passes as groups that stand alone, and no centroid is checked} {
    set result [run_centred 0 switch_tgate]
    list [verdict $result] [lines_with $result $alone] [lines_with $result "FAIL*"] [lines_with $result "worst fixed group*"] \
        [llength [lines_with $result "group*(fixed)*"]] [lines_with $result "MOS rows*"]
} [list PASS [list $alone] {} {} 6 {{MOS rows: 2, of which 2 with a dummy at both ends (4 MOS dummies in the schematic)}}]

test mos-switch-matched {the same row run as matched fails on its four groups off the middle} {
    set result [run_centred 1 switch_tgate]
    list [verdict $result] [lines_with $result $alone] [lines_with $result "FAIL*"] [lines_with $result "worst fixed group*"]
} [list FAIL {} [list "FAIL group sg13_lv_nmos G=S1 D/S=A1,B1 bulk=VSS is 1.5000 um off the common centre, over 0.01 um" \
    "FAIL group sg13_lv_nmos G=S3 D/S=A3,B3 bulk=VSS is 1.5000 um off the common centre, over 0.01 um" \
    "FAIL group sg13_lv_pmos G=S1_N D/S=A1,B1 bulk=VDD is 1.5000 um off the common centre, over 0.01 um" \
    "FAIL group sg13_lv_pmos G=S3_N D/S=A3,B3 bulk=VDD is 1.5000 um off the common centre, over 0.01 um"] \
    [list "worst fixed group sg13_lv_nmos G=S1 D/S=A1,B1 bulk=VSS at 1.5000 um (limit 0.01 um)"]]

test mos-switch-matched-reversed {the row run as matched with its devices listed from the other end names the same worst group} {
    set result [run_centred 1 switch_tgate {*}[reversed switch_tgate_reversed switch_tgate]]
    list [verdict $result] [llength [lines_with $result "FAIL*"]] [lines_with $result "worst fixed group*"]
} {FAIL 4 {{worst fixed group sg13_lv_nmos G=S1 D/S=A1,B1 bulk=VSS at 1.5000 um (limit 0.01 um)}}}

test mos-switch-alone-no-dummy {a row that stands alone still fails without its left dummy} {
    set path [without switch_no_left switch_tgate "device msubckt sg13_lv_nmos 0 0 *"]
    set result [run_centred 0 switch_tgate ext $path]
    list [verdict $result] [lines_with $result $alone] [lines_with $result "FAIL missing dummy*"]
} [list FAIL [list $alone] [list "FAIL missing dummy at the left end of the sg13_lv_nmos row at y = 0.000 um: the device at (1.500, 0.000) um has D=B1, G=S1, S=A1, not all on VSS"]]

foreach {name centred} {word maybe empty {} number-text 0x} {
    test mos-switch-garbled-$name "a centroid switch of '$centred' fails the check" {
        set result [run_centred $centred switch_tgate]
        list [verdict $result] [lines_with $result "FAIL*"]
    } [list FAIL [list "FAIL the checker could not run: expected boolean value but got \"$centred\""]]
}

# Guard rings of the ntap kind, drawn as text
puts "checking ntap rings written as layout text"

test mos-ntap-ring {an ntap ring around pmos devices passes and is reported as ntap} {
    set result [run_case ntap_ring mag [file join $cases ntap_ring.mag]]
    concat [verdict $result] [lines_with $result "guard ring*"]
} {PASS {guard ring 1: box (-2.400, -2.400) um to (12.400, 2.400) um, sides 0.400 0.400 0.400 0.400 um (left right bottom top), 6 devices inside} {guard ring 1 is an ntap ring in its n-well} {guard ring 1 diffusion: one closed loop around every device inside} {guard ring 1 metal1: one closed loop around every device inside} {guard ring 1 contacts: 1 1 1 1 along left right bottom top}}

test mos-ntap-ring-gap {the same ntap ring with a gap in its right side fails at the gap} {
    set result [run_case ntap_ring mag [file join $cases ntap_ring_gap.mag]]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL guard ring 1 diffusion is open, 6 of 6 devices can be reached from outside} {FAIL guard ring 1 diffusion gap on the right side at x = 12.200 um, from y = -1.000 to -0.500 um} {FAIL guard ring 1 metal1 is open, 6 of 6 devices can be reached from outside} {FAIL guard ring 1 metal1 gap on the right side at x = 12.200 um, from y = -1.000 to -0.500 um}}}

test mos-ntap-ring-ptap {a ptap ring of the same shape is not reported as ntap} {
    set path [file join $scratch ptap_ring.mag]
    spill $path [string map {nsubdiffcont psubdiffcont nsubdiff psubdiff "<< nwell >>" "<< pwell >>"} [slurp [file join $cases ntap_ring.mag]]]
    set result [run_case ntap_ring mag $path]
    list [verdict $result] [llength [lines_with $result "guard ring 1 diffusion: one closed loop*"]] [lines_with $result "guard ring*ntap*"]
} {PASS 1 {}}

test mos-ntap-ring-uncontacted {an ntap ring without contacts is taken as no guard ring} {
    set path [file join $scratch uncontacted.mag]
    set text [slurp [file join $cases ntap_ring.mag]]
    regsub {<< nsubdiffcont >>\n(rect [^\n]*\n)*} $text {} text
    spill $path $text
    set result [run_case ntap_ring mag $path]
    list [lines_with $result "*tap diffusion without contacts*"] [lines_with $result "guard ring 1*"]
} {{{1 piece of tap diffusion without contacts (the device cells' own rings) taken as no guard ring}} {}}

test mos-ntap-ring-missing {a missing layout fails with its path} {
    set result [run_case ntap_ring mag [file join $scratch nothing.mag]]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: no layout file [file join $scratch nothing.mag]"]

test mos-ntap-ring-truncated {a layout cut before its end line fails as truncated} {
    set path [file join $scratch truncated.mag]
    set text [slurp [file join $cases ntap_ring.mag]]
    spill $path [string range $text 0 [string first "<< metal1 >>" $text]]
    set result [run_case ntap_ring mag $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch truncated.mag]: no end line, so the layout file is truncated"]

# Guard rings of the ntap kind, drawn by the library and extracted by Magic
set rcfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set magic_folder [file join $scratch magic]
file mkdir $magic_folder
puts "drawing the ntap ring cell whole and with a gap with Magic"
set here [pwd]
set env(BEDTRIM_CASE_FOLDER) $magic_folder
cd $magic_folder
set drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $cases ntap_ring.tcl] </dev/null >& draw.log}]
cd $here
foreach cell {ntap_ring ntap_ring_gap} {
    spill [file join $magic_folder $cell.spice] "* $cell\n.subckt $cell S D G VDD\nXM D G S VDD sg13_lv_pmos w=4e-6 l=1e-6 ng=2\n.ends $cell\n"
}

# Run the checker in Magic on one drawn cell
proc check_drawn {cell} {
    global root magic_folder
    puts "checking $cell in Magic"
    set status [catch {exec [info nameofexecutable] [file join $root check run.tcl] -gds $magic_folder \
        -schematic $magic_folder -work [file join $magic_folder work] $cell} output]
    return [list $status [split $output \n]]
}

test mos-drawn-ntap-ring {the library's ntap ring cell passes in Magic as a closed ntap ring} {
    lassign [check_drawn ntap_ring] status output
    list $drawn $status [lsearch -inline -regexp $output {^ntap_ring: (PASS|FAIL)}] \
        [llength [lsearch -all -glob $output "  guard ring 1 is an ntap ring in its n-well"]] \
        [llength [lsearch -all -glob $output "  guard ring 1 * one closed loop around every device inside"]]
} {0 0 {ntap_ring: PASS} 1 2}

test mos-drawn-ntap-ring-gap {the library's ntap ring cell with a gap erased in its right side fails in Magic at the gap} {
    lassign [check_drawn ntap_ring_gap] status output
    list $status [lsearch -all -inline -glob $output "  FAIL*"] [lsearch -inline -regexp $output {^ntap_ring_gap: (PASS|FAIL)}]
} {1 {{  FAIL guard ring 1 diffusion is open, 2 of 2 devices can be reached from outside} {  FAIL guard ring 1 diffusion gap on the right side at x = 5.200 um, from y = 1.000 to 2.000 um} {  FAIL guard ring 1 metal1 is open, 2 of 2 devices can be reached from outside} {  FAIL guard ring 1 metal1 gap on the right side at x = 5.200 um, from y = 1.000 to 2.000 um}} {ntap_ring_gap: FAIL (4 failures)}}

# A switch row and a chopper quad, drawn by the library from their recipes and checked in Magic
puts "drawing switch_row_tgate_8 and chopper_quad_input with Magic"
set here [pwd]
cd $magic_folder
set switch_drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $cases switch_row.tcl] </dev/null >& switch_draw.log}]
cd $here

# Run Magic's checker on one drawn cell straight, with the centroid switch set, left out or garbled
proc check_straight {cell label matched} {
    global env root magic_folder rcfile here
    puts "checking $cell in Magic [expr {$label eq "unset" ? "without BEDTRIM_MATCHED" : "with BEDTRIM_MATCHED=$matched"}]"
    set folder [file join $magic_folder straight $cell-$label]
    file delete -force $folder
    file mkdir $folder
    set report [file join $folder report.txt]
    array set env [list BEDTRIM_CELL $cell BEDTRIM_GDS [file join $magic_folder $cell.gds] \
        BEDTRIM_SCHEMATIC [file join $magic_folder $cell.spice] BEDTRIM_REPORT $report]
    if {$label eq "unset"} {
        unset -nocomplain env(BEDTRIM_MATCHED)
    } else {
        set env(BEDTRIM_MATCHED) $matched
    }
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root check checker.tcl] </dev/null >& magic.log}]
    cd $here
    foreach name {BEDTRIM_CELL BEDTRIM_GDS BEDTRIM_SCHEMATIC BEDTRIM_REPORT BEDTRIM_MATCHED} {
        unset -nocomplain env($name)
    }
    set lines [expr {[file readable $report] ? [split [string trimright [slurp $report] \n] \n] : {}}]
    return [list $status $lines]
}

test mos-drawn-switch-row {the library's switch_row_tgate_8 passes through check/run.tcl as a cell whose groups stand alone} {
    lassign [check_drawn switch_row_tgate_8] status output
    list $switch_drawn $status [lsearch -inline -regexp $output {^switch_row_tgate_8: (PASS|FAIL)}] \
        [lsearch -all -inline -exact $output "  $alone"] [lsearch -all -inline -glob $output "  worst fixed group*"] \
        [lsearch -all -inline -glob $output "  FAIL*"] [llength [lsearch -all -glob $output "  group*(fixed)*"]]
} [list 0 0 {switch_row_tgate_8: PASS} [list "  $alone"] {} {} 16]

test mos-drawn-switch-row-alone {the same layout passes in Magic's checker with BEDTRIM_MATCHED=0} {
    lassign [check_straight switch_row_tgate_8 alone 0] status output
    list $status [lindex $output end] [lsearch -all -inline -exact $output "  $alone"]
} [list 0 {switch_row_tgate_8: PASS} [list "  $alone"]]

test mos-drawn-switch-row-matched {the same layout fails in Magic's checker with BEDTRIM_MATCHED=1, on the centroids of all 16 groups} {
    lassign [check_straight switch_row_tgate_8 matched 1] status output
    set failures [lsearch -all -inline -glob $output "  FAIL*"]
    list $status [lindex $output end] [llength $failures] [llength [lsearch -all -glob $failures "  FAIL group * um off the common centre, over 0.01 um"]] \
        [lsearch -all -inline -exact $output "  $alone"] [llength [lsearch -all -glob $output "  worst fixed group*"]]
} {1 {switch_row_tgate_8: FAIL (16 failures)} 16 16 {} 1}

test mos-drawn-switch-row-unset {the same layout without BEDTRIM_MATCHED is taken as matched and fails on its centroids} {
    lassign [check_straight switch_row_tgate_8 unset {}] status output
    list $status [lindex $output end] [llength [lsearch -all -glob $output "  FAIL group * um off the common centre, over 0.01 um"]]
} {1 {switch_row_tgate_8: FAIL (16 failures)} 16}

test mos-drawn-switch-row-garbled {the same layout with BEDTRIM_MATCHED=maybe fails, as the checker cannot read the switch} {
    lassign [check_straight switch_row_tgate_8 garbled maybe] status output
    list $status [lindex $output end] [lsearch -all -inline -glob $output "  FAIL*"]
} {1 {switch_row_tgate_8: FAIL (1 failure)} {{  FAIL the checker could not run: expected boolean value but got "maybe"}}}

test mos-drawn-quad {the library's chopper_quad_input passes in Magic with every path on its row's centre} {
    lassign [check_drawn chopper_quad_input] status output
    list $switch_drawn $status [lsearch -inline -regexp $output {^chopper_quad_input: (PASS|FAIL)}] \
        [llength [lsearch -all -glob $output "  group*(fixed)*offset 0.0000 um"]] \
        [llength [lsearch -all -glob $output "  worst fixed group * at 0.0000 um (limit 0.01 um)"]] \
        [llength [lsearch -all -glob $output "  * row at y = *, a dummy at both ends"]]
} {0 0 {chopper_quad_input: PASS} 8 1 2}

cleanupTests
