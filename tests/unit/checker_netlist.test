# Layout checker's netlists, MOS sizes and MOS dummies

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {read groups ring cell} {
    source [file join $root check $part.tcl]
}
set cases [file join $root tests cases netlist]
set checker_cases [file join $root tests cases checker]
set scratch [file join $root build checker_netlist_test]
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

# Write a flat .mag in units of 5 nm, empty or with a contacted guard ring around a box given in um
proc ring_mag {path {box {}}} {
    set text "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n"
    if {[llength $box]} {
        lassign [lmap value $box {expr {round($value * 200)}}] x0 y0 x1 y1
        set w 80
        set sides [list [list [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] $y0] \
            [list [expr {$x0 - $w}] $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]] \
            [list [expr {$x0 - $w}] $y0 $x0 $y1] [list $x1 $y0 [expr {$x1 + $w}] $y1]]
        set xm [expr {($x0 + $x1) / 2}]
        set ym [expr {($y0 + $y1) / 2}]
        set cuts [list [list $xm [expr {$y0 - 56}] [expr {$xm + 32}] [expr {$y0 - 24}]] \
            [list $xm [expr {$y1 + 24}] [expr {$xm + 32}] [expr {$y1 + 56}]] \
            [list [expr {$x0 - 56}] $ym [expr {$x0 - 24}] [expr {$ym + 32}]] \
            [list [expr {$x1 + 24}] $ym [expr {$x1 + 56}] [expr {$ym + 32}]]]
        foreach layer {psubdiff psubdiffcont metal1} rects [list $sides $cuts $sides] {
            append text "<< $layer >>\n"
            foreach rect $rects {
                append text "rect [join $rect]\n"
            }
        }
    }
    append text "<< end >>\n"
    spill $path $text
}

# Box in um around the devices of an extraction
proc device_box {ext} {
    set extraction [checker::read_ext $ext]
    set scale [dict get $extraction scale]
    set xs [lmap device [dict get $extraction devices] {expr {[dict get $device x] * $scale}}]
    set ys [lmap device [dict get $extraction devices] {expr {[dict get $device y] * $scale}}]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 2.0}] \
                 [expr {[tcl::mathfunc::max {*}$xs] + 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]]
}

# Check a cell, with a guard ring around its devices when asked
proc run_case {cell ext spice {ring 0}} {
    global scratch
    set mag [file join $scratch $cell.mag]
    ring_mag $mag [expr {$ring ? [device_box $ext] : {}}]
    set result [checker::check_cell $cell $ext $mag $spice]
    puts "case $cell with [file tail $spice]: [lindex [dict get $result lines] end]"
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

# Write a variant of a case file, with each pair of the map replaced exactly once
proc variant {name source map} {
    global scratch
    set text [slurp $source]
    foreach {old new} $map {
        if {[string first $old $text] < 0} {
            error "$source holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $scratch $name]
    spill $path $text
    return $path
}

set row_ext [file join $cases mos_row.ext]
set xschem_top [file join $cases mos_row.spice]
set xschem_lvs [file join $cases mos_row_lvs.spice]
set group_a "sg13_lv_nmos G=GA D/S=DA,S bulk=VSS"
set group_b "sg13_lv_nmos G=GB D/S=DB,S bulk=VSS"

# Netlists that xschem writes
test netlist-xschem-top {xschem's top-cell netlist with X lines and lower-case nets passes the upper-case layout} {
    set result [run_case mos_row $row_ext $xschem_top]
    concat [verdict $result] [lines_with $result "group*"] [lines_with $result "dummy group*"]
} [list PASS "group $group_a (fixed): 4 units, centroid (2.250, 0.000) um, offset 0.0000 um" \
    "group $group_b (fixed): 4 units, centroid (2.250, 0.000) um, offset 0.0000 um" \
    "dummy group sg13_lv_nmos G=VSS D/S=VSS,VSS bulk=VSS: 2 units"]

test netlist-xschem-lvs {xschem's LVS netlist with M lines passes, each unit read with its finger's nets and size} {
    set devices [checker::read_spice $xschem_lvs mos_row]
    set first [lindex $devices 0]
    set result [run_case mos_row $row_ext $xschem_lvs]
    list [verdict $result] [llength $devices] [dict get $first name] [dict get $first nets] [dict get $first w] [dict get $first l]
} {PASS 10 MMA {D DA G GA S S sub VSS} 1.0 0.13}

test netlist-hand {a hand netlist with nf, ng and m, a continued line, a parameter on the subcircuit and upper-case names passes} {
    set result [run_case mos_row $row_ext [file join $cases mos_row_hand.spice]]
    list [verdict $result] [llength [lines_with $result "group*(fixed): 4 units*"]] [lines_with $result "fingers of*GB*"]
} [list PASS 2 [list "fingers of $group_b: 1.0000 x 0.1300 um (W x L), as in the schematic"]]

# Units from m and the fingers
proc unit_counts {text} {
    global scratch
    set path [file join $scratch counts.spice]
    spill $path ".subckt counts a b c vss\n$text\n.ends\n"
    set counts [dict create]
    foreach device [checker::read_spice $path counts] {
        dict incr counts [dict get $device name]
    }
    return $counts
}

test netlist-count-ng-m {a MOS line counts m times ng units} {
    unit_counts "M1 a b c vss sg13_lv_nmos w=3u l=1u ng=3 m=2"
} {M1 6}

test netlist-count-nf {a MOS line counts m times nf units, and nf equal to ng counts once} {
    unit_counts "M1 a b c vss sg13_lv_pmos w=2u l=1u nf=2 m=3\nX2 a b c vss sg13_hv_nmos w=2u l=1u nf=4 ng=4"
} {M1 6 X2 4}

test netlist-count-default {a MOS line without m, ng or nf is one unit} {
    unit_counts "M1 a b c vss sg13_lv_nmos w=2u l=1u"
} {M1 1}

test netlist-count-others {m counts npn, rppd and cap_cmim units, and ng is no multiplier for them} {
    unit_counts "XQ a b c vss npn13G2 m=3 ng=2\nXR a b vss rppd w=2u l=2u m=2\nXC a b cap_cmim w=5u l=5u m=4"
} {XQ 3 XR 2 XC 4}

test netlist-finger-width {each unit carries its finger's width, the line's width divided by the fingers} {
    set path [file join $scratch width.spice]
    spill $path ".subckt width a b c vss\nM1 a b c vss sg13_lv_nmos w=3u l=0.5u ng=3 m=2\n.ends\n"
    lsort -unique [lmap device [checker::read_spice $path width] {format "%.4f x %.4f" [dict get $device w] [dict get $device l]}]
} {{1.0000 x 0.5000}}

test netlist-count-short {a group given one multiple too few in the schematic fails on its count, and its sizes are not paired} {
    set path [variant count_short.spice $xschem_lvs {"w=2u l=0.13u ng=2 m=2" "w=2u l=0.13u ng=2 m=1"}]
    set result [run_case mos_row $row_ext $path]
    list [verdict $result] [lines_with $result "FAIL*"] [lines_with $result "fingers of*GA*"]
} [list FAIL [list "FAIL group $group_a has 4 units in the layout and 2 in the schematic"] \
    [list "fingers of $group_a not compared, because the layout and the schematic have different counts"]]

# Names in either case
test netlist-cell-case {the cell is found whatever the case of its name} {
    set result [run_case MOS_ROW $row_ext $xschem_lvs]
    verdict $result
} {PASS}

test netlist-cell-twice {two subcircuits whose names differ only in case fail} {
    set path [file join $scratch twice.spice]
    spill $path ".subckt twice a\nXR a a VSS rppd w=1u l=1u\n.ends\n.SUBCKT TWICE a\n.ENDS\n"
    set result [run_case twice [file join $checker_cases string.ext] $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch twice.spice] line 4: a second subcircuit named twice (SPICE names ignore case)"]

test netlist-npn-lower-case {switched npn groups in a lower-case netlist keep every TC code centred} {
    set path [file join $scratch switched_lower.spice]
    spill $path [string tolower [slurp [file join $checker_cases switched_mirrored.spice]]]
    set result [run_case switched_mirrored [file join $checker_cases switched_mirrored.ext] $path 1]
    list [verdict $result] [llength [lines_with $result "TC code ?: *on collector C2*offset 0.0000 um"]] [lines_with $result "FAIL*"]
} {PASS 3 {}}

test netlist-npn-m {npn units given with m in a lower-case netlist match the layout's units} {
    set path [file join $scratch hand_m.spice]
    spill $path ".subckt hand ca ba cb bb e vss\nxa ca ba e vss npn13g2 m=3\nxb cb bb e vss npn13g2\n.ends\n"
    set result [run_case hand [file join $checker_cases hand.ext] $path 1]
    list [lines_with $result "FAIL*units*"] [lines_with $result "group*"]
} {{} {{group npn13g2 C=CA B=BA (fixed): 3 units, centroid (2.400, 2.533) um, offset 1.7448 um} {group npn13g2 C=CB B=BB (fixed): 1 unit, centroid (7.200, 7.600) um, offset 5.2345 um}}}

test netlist-mos-layout-lower-case {a layout labelled in lower case matches an upper-case netlist} {
    set path [file join $scratch row_lower.ext]
    spill $path [string tolower [slurp $row_ext]]
    set result [run_case mos_row $path [file join $cases mos_row_hand.spice]]
    list [verdict $result] [lines_with $result "group*"]
} [list PASS [list "group $group_a (fixed): 4 units, centroid (2.250, 0.000) um, offset 0.0000 um" \
    "group $group_b (fixed): 4 units, centroid (2.250, 0.000) um, offset 0.0000 um"]]

test netlist-npn-layout-lower-case {npn units labelled in lower case take their emitters from an upper-case netlist} {
    set path [file join $scratch hand_lower.ext]
    spill $path [string tolower [slurp [file join $checker_cases hand.ext]]]
    set result [run_case hand $path [file join $checker_cases hand.spice] 1]
    list [lines_with $result "FAIL*units*"] [lines_with $result "FAIL*emitter*"] [lines_with $result "group*"]
} {{} {} {{group npn13g2 C=CA B=BA (fixed): 3 units, centroid (2.400, 2.533) um, offset 1.7448 um} {group npn13g2 C=CB B=BB (fixed): 1 unit, centroid (7.200, 7.600) um, offset 5.2345 um}}}

test netlist-string-lower-case {resistor chains and their dummies match a lower-case netlist} {
    set path [file join $scratch string_lower.spice]
    spill $path [string tolower [slurp [file join $checker_cases string.spice]]]
    set result [run_case string [file join $checker_cases string.ext] $path]
    concat [verdict $result] [lines_with $result "chain*"] [lines_with $result "dummy group*"]
} {PASS {chain rppd A_0 to A_2 (fixed): 2 segments of 2.000 x 1.000 um, centroid (13.050, 0.000) um, offset 0.0000 um} {chain rppd B_0 to B_6 (fixed): 6 segments of 2.000 x 1.000 um, centroid (13.050, 0.000) um, offset 0.0000 um} {dummy group rppd dummies: 2 segments}}

test netlist-string-dummy-missing {a missing rppd dummy still fails with a lower-case netlist} {
    set path [file join $scratch string_lower.spice]
    spill $path [string tolower [slurp [file join $checker_cases string.spice]]]
    set lines [split [string trimright [slurp [file join $checker_cases string.ext]] \n] \n]
    set ext [file join $scratch string_dummy.ext]
    spill $ext "[join [lsearch -all -inline -not -glob $lines "device rsubckt rppd 0 0 *"] \n]\n"
    set result [run_case string $ext $path]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL the rppd dummies (both ends on VSS) are 1 segment in the layout and 2 in the schematic}}}

test netlist-resistor-m {two parallel rppd segments given as one line with m=2 form the same loop} {
    set path [variant mos_m.spice [file join $checker_cases mos.spice] {"XR1 N1 N2 VSS rppd w=1u l=4u b=0\nXR2 N1 N2 VSS rppd w=1u l=4u b=0" "XR n1 n2 vss rppd w=1u l=4u b=0 m=2"}]
    set result [run_case mos [file join $checker_cases mos.ext] $path]
    list [verdict $result] [lines_with $result "chain*"]
} {PASS {{chain rppd loop through N1 (fixed): 2 segments of 1.000 x 4.000 um, centroid (0.750, 2.500) um, offset 0.0000 um}}}

# MOS sizes
foreach {name map reason} {
    width {"MMA da ga s vss sg13_lv_nmos w=2u" "MMA da ga s vss sg13_lv_nmos w=2.2u"} "of 1.0000 x 0.1300 um in the layout and of 1.1000 x 0.1300 um in the schematic (W x L), 0.1000 um apart"
    length {"MMB db gb s vss sg13_lv_nmos w=1u l=0.13u" "MMB db gb s vss sg13_lv_nmos w=1u l=0.15u"} "of 1.0000 x 0.1300 um in the layout and of 1.0000 x 0.1500 um in the schematic (W x L), 0.0200 um apart"
} {
    test netlist-size-$name "a MOS group whose schematic $name differs from the layout's fails" {
        set path [variant size_$name.spice $xschem_lvs $map]
        set result [run_case mos_row $row_ext $path]
        list [verdict $result] [lines_with $result "FAIL*"]
    } [list FAIL [list "FAIL group [expr {$name eq "width" ? $group_a : $group_b}] has fingers $reason, over 0.001 um"]]
}

foreach {name map word} {
    width-at {"w=2u l=0.13u ng=2" "w=2.002u l=0.13u ng=2"} PASS
    width-past {"w=2u l=0.13u ng=2" "w=2.003u l=0.13u ng=2"} FAIL
    length-at {"w=2u l=0.13u ng=2" "w=2u l=0.131u ng=2"} PASS
    length-past {"w=2u l=0.13u ng=2" "w=2u l=0.1315u ng=2"} FAIL
} {
    test netlist-size-$name "a finger [lindex [split $name -] 0] [expr {$word eq "PASS" ? "1 nm" : "1.5 nm"}] off the layout's [expr {$word eq "PASS" ? "passes" : "fails"}]" {
        set path [variant size_$name.spice $xschem_lvs $map]
        set result [run_case mos_row $row_ext $path]
        list [verdict $result] [lsearch -all -inline -glob [lines_with $result "*fingers*"] "*G=GA *"]
    } [list $word [list [expr {$word eq "PASS" ? "fingers of $group_a: 1.0000 x 0.1300 um (W x L), as in the schematic" \
        : "FAIL group $group_a has fingers of 1.0000 x 0.1300 um in the layout and of [expr {$name eq "width-past" ? "1.0015 x 0.1300" : "1.0000 x 0.1315"}] um in the schematic (W x L), 0.0015 um apart, over 0.001 um"}]]]
}

foreach {name size} {
    width-first {w=2.04u l=0.14u}
    length-first {w=2.02u l=0.15u}
} {
    test netlist-size-$name "the larger of a width and a length difference is reported, whichever it is ($name)" {
        set path [variant size_$name.spice $xschem_lvs [list "w=2u l=0.13u ng=2" "$size ng=2"]]
        set result [run_case mos_row $row_ext $path]
        regexp -inline {[0-9.]+ um apart} [lindex [lines_with $result "FAIL*"] 0]
    } {{0.0200 um apart}}
}

# Give the A fingers at both ends of the row 2 um
set mixed_ext [variant mixed.ext $row_ext [list \
    "sg13_lv_nmos 100 0 101 1 l=26 w=200 \"VSS\" \"GA\" 52 0 \"DA\" 200" "sg13_lv_nmos 100 0 101 1 l=26 w=400 \"VSS\" \"GA\" 52 0 \"DA\" 400" \
    "sg13_lv_nmos 800 0 801 1 l=26 w=200 \"VSS\" \"GA\" 52 0 \"DA\" 200" "sg13_lv_nmos 800 0 801 1 l=26 w=400 \"VSS\" \"GA\" 52 0 \"DA\" 400"]]
set mixed_lines {"MMA da ga s vss sg13_lv_nmos w=2u l=0.13u ng=2 m=2" "MMA1 da ga s vss sg13_lv_nmos w=2u l=0.13u ng=2\nMMA2 da ga s vss sg13_lv_nmos w=4u l=0.13u ng=2"}
foreach {name lines} [list ab $mixed_lines ba [list [lindex $mixed_lines 0] "MMA2 da ga s vss sg13_lv_nmos w=4u l=0.13u ng=2\nMMA1 da ga s vss sg13_lv_nmos w=2u l=0.13u ng=2"]] {
    test netlist-size-mixed-$name "a group of two finger sizes matches the schematic's in either order ($name)" {
        set path [variant mixed_$name.spice $xschem_lvs $lines]
        set result [run_case mos_row $mixed_ext $path]
        list [verdict $result] [lines_with $result "fingers of*GA*"]
    } [list PASS [list "fingers of $group_a: 2 of 1.0000 x 0.1300 um, 2 of 2.0000 x 0.1300 um (W x L), as in the schematic"]]
}

test netlist-size-mixed-counts {a group with the right sizes in the wrong numbers fails} {
    set path [variant mixed_counts.spice $xschem_lvs [list [lindex $mixed_lines 0] "MMA1 da ga s vss sg13_lv_nmos w=3u l=0.13u ng=3\nMMA2 da ga s vss sg13_lv_nmos w=2u l=0.13u ng=1"]]
    set result [run_case mos_row $mixed_ext $path]
    lines_with $result "FAIL*"
} [list "FAIL group $group_a has fingers of 2 of 1.0000 x 0.1300 um, 2 of 2.0000 x 0.1300 um in the layout and of 3 of 1.0000 x 0.1300 um, 1 of 2.0000 x 0.1300 um in the schematic (W x L), 1.0000 um apart, over 0.001 um"]

test netlist-size-unread {a layout MOS group whose fingers have no size fails rather than passing} {
    set checker::lines {}
    set checker::failures {}
    set bare [dict create model sg13_lv_nmos kind mos x 0 y 0 nets {G GA D DA S S sub VSS}]
    set given [dict merge $bare {w 1.0 l 0.13}]
    checker::check_sizes [dict create $group_a [list $bare]] [dict create $group_a [list $given]] 0.005
    set checker::failures
} [list "the layout gives no W and L for the sg13_lv_nmos at (0.000, 0.000) um, so the fingers of group $group_a cannot be compared with the schematic"]

test netlist-ext-no-width {an extracted MOS line without its width is refused with its line number} {
    set path [variant no_width.ext $row_ext {"sg13_lv_nmos 100 0 101 1 l=26 w=200" "sg13_lv_nmos 100 0 101 1 l=26"}]
    set result [run_case mos_row $path $xschem_lvs]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch no_width.ext] line 9: a sg13_lv_nmos device needs w=, and the line has none"]

# Garbled and missing netlists
foreach {name map message} {
    few-nodes {"MMA da ga s vss sg13_lv_nmos" "MMA da ga s sg13_lv_nmos"} "line 4: a sg13_lv_nmos device needs 4 nets, and the line has 3"
    width-text {"MMA da ga s vss sg13_lv_nmos w=2u" "MMA da ga s vss sg13_lv_nmos w=2um2"} "line 4: cannot read w=2um2 of a sg13_lv_nmos device"
    length-missing {"MMB db gb s vss sg13_lv_nmos w=1u l=0.13u" "MMB db gb s vss sg13_lv_nmos w=1u"} "line 5: a sg13_lv_nmos device needs l=, and the line has none"
    length-zero {"MMB db gb s vss sg13_lv_nmos w=1u l=0.13u" "MMB db gb s vss sg13_lv_nmos w=1u l=0"} "line 5: cannot read l=0 of a sg13_lv_nmos device"
    ng-fraction {"ng=2 m=2" "ng=1.5 m=2"} "line 4: cannot read ng=1.5 of a sg13_lv_nmos device as a whole number of 1 or more"
    m-zero {"ng=1 m=4" "ng=1 m=0"} "line 5: cannot read m=0 of a sg13_lv_nmos device as a whole number of 1 or more"
    m-text {"ng=1 m=4" "ng=1 m=four"} "line 5: cannot read m=four of a sg13_lv_nmos device as a whole number of 1 or more"
    ng-nf {"ng=2 m=2" "ng=2 nf=4 m=2"} "line 4: a sg13_lv_nmos device with ng=2 and nf=4 has two finger counts"
    m-npn {"MMD vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2" "MMD vss vss vss vss npn13G2"} "line 6: an M line holds a MOS device, and npn13G2 is not one"
    q-line {"MMD vss vss vss vss sg13_lv_nmos" "QMD vss vss vss vss npn13G2"} "line 6: the checker reads subcircuit devices (X lines) and MOS devices (M lines) only"
    no-model {"MMD vss vss vss vss sg13_lv_nmos" "MMD vss vss vss vss"} "line 6: unknown device model 'vss', the checker knows npn13G2, sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, rppd, rsil, rhigh and cap_cmim"
    no-cell {".subckt mos_row" ".subckt other_row"} "no subcircuit named mos_row"
} {
    test netlist-garbled-$name "a netlist garbled as $name is refused" {
        set path [variant garbled_$name.spice $xschem_lvs $map]
        set result [run_case mos_row $row_ext $path]
        list [verdict $result] [lines_with $result "FAIL*"]
    } [list FAIL [list "FAIL the checker could not run: [file join $scratch garbled_$name.spice][expr {$name eq "no-cell" ? ":" : ""}] $message"]]
}

test netlist-missing {a missing netlist fails with its path} {
    set result [run_case mos_row $row_ext [file join $scratch nothing.spice]]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: no schematic file [file join $scratch nothing.spice]"]

# MOS rows and their dummies
set row_text [slurp $row_ext]
set row_lines [split [string trimright $row_text \n] \n]

test netlist-row-complete {a row with a dummy at both ends passes} {
    set result [run_case mos_row $row_ext $xschem_lvs]
    concat [verdict $result] [lines_with $result "*row at*"] [lines_with $result "MOS rows*"]
} {PASS {sg13_lv_nmos row at y = 0.000 um: 10 devices from x = 0.000 to 4.500 um, a dummy at both ends} {MOS rows: 1, of which 1 with a dummy at both ends (2 MOS dummies in the schematic)}}

test netlist-row-reversed {a row whose devices Magic lists in reverse order finds the same ends} {
    set path [file join $scratch reversed.ext]
    set devices [lsearch -all -inline -glob $row_lines "device *"]
    spill $path "[join [concat [lsearch -all -inline -not -glob $row_lines "device *"] [lreverse $devices]] \n]\n"
    set result [run_case mos_row $path $xschem_lvs]
    list [verdict $result] [lines_with $result "*row at*"]
} {PASS {{sg13_lv_nmos row at y = 0.000 um: 10 devices from x = 0.000 to 4.500 um, a dummy at both ends}}}

foreach {side x at nets} {left 0 0.500 {D=DA, G=GA, S=S} right 900 4.000 {D=DA, G=GA, S=S}} {
    test netlist-row-$side "a row without its $side dummy fails at that end" {
        set path [file join $scratch no_$side.ext]
        spill $path "[join [lsearch -all -inline -not -glob $row_lines "device msubckt sg13_lv_nmos $x 0 *"] \n]\n"
        set result [run_case mos_row $path $xschem_lvs]
        list [verdict $result] [lines_with $result "FAIL*"]
    } [list FAIL [list "FAIL group sg13_lv_nmos G=VSS D/S=VSS,VSS bulk=VSS has 1 unit in the layout and 2 in the schematic" \
        "FAIL missing dummy at the $side end of the sg13_lv_nmos row at y = 0.000 um: the device at ($at, 0.000) um has $nets, not all on VSS"]]
}

test netlist-row-wired {an end device with its gate off the dummy net is a missing dummy} {
    set path [variant wired.ext $row_ext {"sg13_lv_nmos 0 0 1 1 l=26 w=200 \"VSS\" \"VSS\"" "sg13_lv_nmos 0 0 1 1 l=26 w=200 \"VSS\" \"GA\""}]
    set result [run_case mos_row $path $xschem_lvs]
    lines_with $result "FAIL missing*"
} {{FAIL missing dummy at the left end of the sg13_lv_nmos row at y = 0.000 um: the device at (0.000, 0.000) um has G=GA, not all on VSS}}

test netlist-rows-two {every row needs its dummies, and the upper row lacks its right one} {
    set result [run_case mos_rows [file join $cases mos_rows.ext] [file join $cases mos_rows.spice]]
    list [verdict $result] [lines_with $result "FAIL*"] [lines_with $result "MOS rows*"]
} {FAIL {{FAIL missing dummy at the right end of the sg13_lv_nmos row at y = 2.000 um: the device at (2.000, 2.000) um has D=DB, G=GB, S=S, not all on VSS}} {{MOS rows: 2, of which 1 with a dummy at both ends (3 MOS dummies in the schematic)}}}

test netlist-rows-no-dummies {a schematic without MOS dummies says that the row ends are not checked} {
    set path [file join $scratch no_dummies.ext]
    spill $path "[join [lsearch -all -inline -not -regexp $row_lines {sg13_lv_nmos (0|900) 0 }] \n]\n"
    set spice [variant no_dummies.spice $xschem_lvs {"MMD vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2\n" ""}]
    set result [run_case mos_row $path $spice]
    list [verdict $result] [lines_with $result "*MOS*"]
} {PASS {{no MOS dummies in the schematic, so the ends of the MOS rows are not checked}}}

# A row of fingers drawn by the kit's generator, extracted by Magic
set rcfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set magic_folder [file join $scratch magic]
file mkdir $magic_folder
spill [file join $magic_folder fingers.tcl] "load row\nbox 0 0 0 0\nmagic::gencell sg13g2::sg13_lv_nmos unit w 2 l 0.5 nf 4 m 1\nselect cell unit\nflatten row_flat\nload row_flat\nextract all\nquit -noprompt\n"
puts "drawing four fingers of sg13_lv_nmos with the kit's generator and extracting them with Magic"
set here [pwd]
cd $magic_folder
set drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile fingers.tcl </dev/null >& fingers.log}]
cd $here

test netlist-kit-fingers {Magic gives each finger of the kit's sg13_lv_nmos its own device with the generator's width and length} {
    set devices [dict get [checker::read_ext [file join $magic_folder row_flat.ext]] devices]
    set rows [checker::device_rows $devices]
    list $drawn [llength $devices] [lsort -unique [lmap device $devices {format "%.3f x %.3f" [dict get $device w] [dict get $device l]}]] \
        [llength $rows] [llength [dict get [lindex $rows 0] devices]]
} {0 4 {{2.000 x 0.500}} 1 4}

cleanupTests
