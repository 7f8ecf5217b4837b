# Layout checker

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {read groups ring cell} {
    source [file join $root check $part.tcl]
}
set cases [file join $root tests cases checker]
set scratch [file join $root build checker_test]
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

# Write a flat .mag with a guard ring around a box given in um, in units of scale um
# with the magscale line that says so, or in lambda (0.01 um) without one
proc ring_mag {path box scale args} {
    set options [dict merge {gap {} metal_gap {} bare {} contacts 1 lambda 0} $args]
    if {[dict get $options lambda]} {
        set scale 0.01
        set header ""
    } else {
        set header "magscale 1 [expr {round(0.01 / $scale)}]\n"
    }
    set u [expr {1.0 / $scale}]
    lassign [lmap value $box {expr {round($value * $u)}}] ix0 iy0 ix1 iy1
    set w [expr {round(0.4 * $u)}]
    set inset [expr {round(0.05 * $u)}]
    set cut [expr {round(0.16 * $u)}]
    set pitch [expr {round(0.34 * $u)}]

    # Sides of diffusion, and metal1 over them inset by 0.05 um
    set diffusion [dict create \
        bottom [list [expr {$ix0 - $w}] [expr {$iy0 - $w}] [expr {$ix1 + $w}] $iy0] \
        top [list [expr {$ix0 - $w}] $iy1 [expr {$ix1 + $w}] [expr {$iy1 + $w}]] \
        left [list [expr {$ix0 - $w}] $iy0 $ix0 $iy1] \
        right [list $ix1 $iy0 [expr {$ix1 + $w}] $iy1]]
    set mx0 [expr {$ix0 - $w + $inset}]
    set my0 [expr {$iy0 - $w + $inset}]
    set mx1 [expr {$ix1 + $w - $inset}]
    set my1 [expr {$iy1 + $w - $inset}]
    set metal [dict create \
        bottom [list $mx0 $my0 $mx1 [expr {$iy0 - $inset}]] \
        top [list $mx0 [expr {$iy1 + $inset}] $mx1 $my1] \
        left [list $mx0 $my0 [expr {$ix0 - $inset}] $my1] \
        right [list [expr {$ix1 + $inset}] $my0 $mx1 $my1]]

    # Contact cuts along each side's centreline
    set contacts {}
    if {[dict get $options contacts]} {
        dict for {side rect} $diffusion {
            lassign $rect x0 y0 x1 y1
            if {$side in {bottom top}} {
                set yc [expr {($y0 + $y1) / 2}]
                for {set x [expr {$x0 + $w}]} {$x + $cut <= $x1 - $w} {incr x $pitch} {
                    lappend contacts [list $side $x [expr {$yc - $cut / 2}] [expr {$x + $cut}] [expr {$yc + $cut / 2}]]
                }
            } else {
                set xc [expr {($x0 + $x1) / 2}]
                for {set y [expr {$y0 + $w}]} {$y + $cut <= $y1 - $w} {incr y $pitch} {
                    lappend contacts [list $side [expr {$xc - $cut / 2}] $y [expr {$xc + $cut / 2}] [expr {$y + $cut}]]
                }
            }
        }
    }

    # Cut a gap, given as side and span in um, out of the layers it names
    set layers [dict create psubdiff [dict values $diffusion] metal1 [dict values $metal]]
    # A contact carries metal1, so a metal1 gap takes the contacts with it
    foreach {key names} {gap {psubdiff metal1 psubdiffcont} metal_gap {metal1 psubdiffcont}} {
        set gap [dict get $options $key]
        if {$gap eq ""} {
            continue
        }
        lassign $gap side from to
        set from [expr {round($from * $u)}]
        set to [expr {round($to * $u)}]
        foreach layer {psubdiff metal1} source [list $diffusion $metal] {
            if {$layer ni $names} {
                continue
            }
            set kept {}
            dict for {name rect} $source {
                lassign $rect x0 y0 x1 y1
                if {$name ne $side} {
                    lappend kept $rect
                } elseif {$side in {left right}} {
                    lappend kept [list $x0 $y0 $x1 $from] [list $x0 $to $x1 $y1]
                } else {
                    lappend kept [list $x0 $y0 $from $y1] [list $to $y0 $x1 $y1]
                }
            }
            dict set layers $layer $kept
        }
        if {"psubdiffcont" in $names} {
            set contacts [lmap contact $contacts {
                lassign $contact name x0 y0 x1 y1
                if {$name eq $side && ($side in {left right} ? ($y1 > $from && $y0 < $to) : ($x1 > $from && $x0 < $to))} {
                    continue
                }
                set contact
            }]
        }
    }
    dict set layers psubdiffcont [lmap contact $contacts {lrange $contact 1 end}]

    # Uncontacted rings like the one inside the kit's npn13G2
    foreach point [dict get $options bare] {
        lassign [lmap value $point {expr {round($value * $u)}}] x y
        set r [expr {round(0.25 * $u)}]
        set s [expr {round(1.0 * $u)}]
        dict lappend layers psubdiff [list [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y - $s + $r}]] \
            [list [expr {$x - $s}] [expr {$y + $s - $r}] [expr {$x + $s}] [expr {$y + $s}]] \
            [list [expr {$x - $s}] [expr {$y - $s + $r}] [expr {$x - $s + $r}] [expr {$y + $s - $r}]] \
            [list [expr {$x + $s - $r}] [expr {$y - $s + $r}] [expr {$x + $s}] [expr {$y + $s - $r}]]
    }

    set text "magic\ntech ihp-sg13g2\n${header}timestamp 0\n"
    foreach layer {psubdiff psubdiffcont metal1} {
        if {![dict exists $layers $layer] || ![llength [dict get $layers $layer]]} {
            continue
        }
        append text "<< $layer >>\n"
        foreach rect [dict get $layers $layer] {
            append text "rect [join $rect]\n"
        }
    }
    append text "<< end >>\n"
    spill $path $text
}

# Box in um around the devices of an extraction, with room for a ring
proc device_box {ext {margin 2.0}} {
    set extraction [checker::read_ext $ext]
    set scale [dict get $extraction scale]
    set xs [lmap device [dict get $extraction devices] {dict get $device x}]
    set ys [lmap device [dict get $extraction devices] {dict get $device y}]
    return [list [expr {[tcl::mathfunc::min {*}$xs] * $scale - $margin}] [expr {[tcl::mathfunc::min {*}$ys] * $scale - $margin}] \
                 [expr {[tcl::mathfunc::max {*}$xs] * $scale + $margin}] [expr {[tcl::mathfunc::max {*}$ys] * $scale + $margin}]]
}

# Check a case, ringed unless a layout is given
proc run_case {name args} {
    global cases scratch
    set options [dict merge [list ext [file join $cases $name.ext] spice [file join $cases $name.spice] mag {} ring {}] $args]
    set ext [dict get $options ext]
    set mag [dict get $options mag]
    if {$mag eq ""} {
        set mag [file join $scratch $name.mag]
        set scale [dict get [checker::read_ext $ext] scale]
        ring_mag $mag [device_box $ext] $scale {*}[dict get $options ring]
    }
    set result [checker::check_cell $name $ext $mag [dict get $options spice]]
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

# Centroid against a hand calculation
test checker-hand-centroid {centroids and offsets of a small array equal the hand calculation} {
    # Units are 5 nm. Group A holds (0, 0), (1440, 0) and (0, 1520), group B holds (1440, 1520).
    # A: x = 1440 / 3 = 480 -> 2.400 um, y = 1520 / 3 = 506.67 -> 2.533 um
    # B: 7.200, 7.600 um
    # Common centre: x = 2880 / 4 = 720 -> 3.600 um, y = 3040 / 4 = 760 -> 3.800 um
    # A offset: sqrt(1.200^2 + 1.2667^2) = sqrt(1.4400 + 1.6044) = 1.7448 um
    # B offset: sqrt(3.600^2 + 3.800^2) = sqrt(12.96 + 14.44) = 5.2345 um
    set result [run_case hand]
    concat [lines_with $result "common centre*"] [lines_with $result "group*(fixed)*"]
} [list "common centre of the npn13g2 groups (3.600, 3.800) um over 4 units" \
        "group npn13g2 C=CA B=BA (fixed): 3 units, centroid (2.400, 2.533) um, offset 1.7448 um" \
        "group npn13g2 C=CB B=BB (fixed): 1 unit, centroid (7.200, 7.600) um, offset 5.2345 um"]

# Fixed-group limit
test checker-offset-past {Q1 0.011 um off the centre fails, and only Q1} {
    set result [run_case offset_past]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL group npn13g2 C=C1 B=B1 is 0.0110 um off the common centre, over 0.01 um}}}

test checker-offset-at {Q1 0.010 um off the centre passes} {
    set result [run_case offset_at]
    list [verdict $result] [lines_with $result "*C=C1 B=B1 (fixed)*"]
} {PASS {{group npn13g2 C=C1 B=B1 (fixed): 1 unit, centroid (7.210, 7.600) um, offset 0.0100 um}}}

# Unequal groups in both orders
foreach {name small} {unequal_ab CA unequal_ba CB} {
    test checker-$name "a group of one unit beside a group of three is judged alike in $name" {
        set result [run_case $name]
        list [verdict $result] [lines_with $result "FAIL*"] [lines_with $result "*worst fixed group*"]
    } [list FAIL [list "FAIL group npn13g2 C=$small B=B[string index $small 1] is 0.0150 um off the common centre, over 0.01 um"] \
               [list "worst fixed group npn13g2 C=$small B=B[string index $small 1] at 0.0150 um (limit 0.01 um)"]]
}

# Switched groups at every TC code
test checker-switched-mirrored {switched groups in mirror pairs keep every code centred} {
    set result [run_case switched_mirrored]
    list [verdict $result] [llength [lines_with $result "TC code ?: *offset 0.0000 um"]]
} {PASS 3}

test checker-switched-skewed {switched groups placed off their mirror positions fail at the code that shifts Q2} {
    set result [run_case switched_skewed]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL at TC code 1 the enabled units on C2 are 0.1500 um off the common centre, over 0.01 um}}}

# Dummy ring
set array_ext [slurp [file join $cases array.ext]]
ring_mag [file join $scratch array.mag] [device_box [file join $cases array.ext]] 0.005

test checker-array-clean {a clean 1:8 array finds every dummy in place} {
    set result [run_case array]
    list [verdict $result] [lines_with $result "*dummy ring*"]
} {PASS {{dummy ring: grid 5 x 5 at pitch 7.200 x 7.600 um, 16 ring positions, 16 dummies in place, 0 missing (0 of them wired off VSS)}}}

test checker-array-dummy-deleted {a deleted dummy is reported at its position} {
    set path [file join $scratch dummy_deleted.ext]
    spill $path [string map [list "device msubckt npn13g2 4117 -494 4118 -493 w1=180 l1=14 \"VSS\" \"VSS\" 0 0 \"a_4313_n90#\" 0 2520,388 \"VSS\" 0 0\n" ""] $array_ext]
    set result [run_case array ext $path]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL group npn13g2 C=VSS B=VSS has 15 units in the layout and 16 in the schematic} {FAIL missing dummy at column 3, row 0 (20.585, -2.470) um: no device}}}

test checker-array-dummy-wired {a ring unit that is wired as Q2 is a missing dummy} {
    set path [file join $scratch dummy_wired.ext]
    spill $path [string map [list "-203 2546 -202 2547 w1=180 l1=14 \"VSS\" \"VSS\" 0 0 \"a_n7_2950#\" 0 2520,388 \"VSS\"" \
                                  "-203 2546 -202 2547 w1=180 l1=14 \"VSS\" \"B2\" 0 0 \"a_n7_2950#\" 0 2520,388 \"C2\""] $array_ext]
    set result [run_case array ext $path]
    lines_with $result "FAIL missing*"
} {{FAIL missing dummy at column 0, row 2 (-1.015, 12.730) um: the device there has C=C2, B=B2, E=E, not all on VSS}}

test checker-array-unknown-nets {a unit on nets that the schematic lacks is reported and kept out of the centroids} {
    set path [file join $scratch unknown_nets.ext]
    spill $path [string map [list "-203 2546 -202 2547 w1=180 l1=14 \"VSS\" \"VSS\" 0 0 \"a_n7_2950#\" 0 2520,388 \"VSS\"" \
                                  "-203 2546 -202 2547 w1=180 l1=14 \"VSS\" \"a_n7_2970#\" 0 0 \"a_n7_2950#\" 0 2520,388 \"VSS\""] $array_ext]
    set result [run_case array ext $path]
    list [lines_with $result "FAIL*"] [lines_with $result "worst*"]
} {{{FAIL the npn13g2 at (-1.015, 12.730) um has collector VSS and base a_n7_2970#, which no schematic unit has, so its emitter is unknown} {FAIL group npn13g2 C=VSS B=VSS has 15 units in the layout and 16 in the schematic} {FAIL missing dummy at column 0, row 2 (-1.015, 12.730) um: the device there has B=a_n7_2970#, E=?, not all on VSS}} {{worst fixed group npn13g2 C=C1 B=B1 at 0.0000 um (limit 0.01 um)}}}

test checker-array-misplaced {a dummy 15 nm off its grid position is reported, and its position is empty} {
    set path [file join $scratch misplaced.ext]
    spill $path [string map [list "device msubckt npn13g2 5557 1026 5558 1027" "device msubckt npn13g2 5560 1026 5561 1027"] $array_ext]
    set result [run_case array ext $path]
    lines_with $result "FAIL*"
} {{FAIL the npn13g2 at (27.800, 5.130) um is off the grid of pitch 7.200 x 7.600 um} {FAIL missing dummy at column 4, row 1 (27.785, 5.130) um: no device}}

# Missing and garbled inputs
test checker-missing-ext {a missing extraction fails with its path} {
    set result [checker::check_cell array [file join $scratch nothing.ext] [file join $scratch nothing.mag] [file join $cases array.spice]]
    list [verdict $result] [lines_with $result "FAIL*"]
} [list FAIL [list "FAIL the checker could not run: no extraction file [file join $scratch nothing.ext]"]]

test checker-missing-schematic {a missing schematic fails with its path} {
    set result [run_case array spice [file join $scratch nothing.spice]]
    list [verdict $result] [lines_with $result "FAIL*"]
} [list FAIL [list "FAIL the checker could not run: no schematic file [file join $scratch nothing.spice]"]]

test checker-missing-layout {a missing layout fails with its path} {
    set result [run_case array mag [file join $scratch nothing.mag]]
    list [verdict $result] [lines_with $result "FAIL*"]
} [list FAIL [list "FAIL the checker could not run: no layout file [file join $scratch nothing.mag]"]]

test checker-truncated-line {an extraction cut inside a line fails as truncated} {
    set path [file join $scratch truncated.ext]
    spill $path [string range $array_ext 0 end-40]
    set result [run_case array ext $path mag [file join $scratch array.mag]]
    list [verdict $result] [lines_with $result "FAIL*"]
} [list FAIL [list "FAIL the checker could not run: [file join $scratch truncated.ext]: the last line has no end, so the extraction file is truncated"]]

test checker-truncated-whole-line {an extraction that lost its last whole line fails on the count} {
    set path [file join $scratch truncated_line.ext]
    set lines [split [string trimright $array_ext \n] \n]
    spill $path "[join [lrange $lines 0 end-1] \n]\n"
    set result [run_case array ext $path mag [file join $scratch array.mag]]
    list [verdict $result] [lines_with $result "FAIL*has*units*"]
} {FAIL {{FAIL group npn13g2 C=VSS B=VSS has 15 units in the layout and 16 in the schematic}}}

test checker-unknown-kit {an extraction for the made-up kit nokit is refused} {
    set path [file join $scratch nokit.ext]
    spill $path [string map {"tech ihp-sg13g2" "tech nokit"} $array_ext]
    set result [run_case array ext $path mag [file join $scratch array.mag]]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch nokit.ext]: the extraction is for the technology 'nokit', and the checker reads ihp-sg13g2 only"]

test checker-garbled-device {a device line that lost a terminal is refused with its line number} {
    set path [file join $scratch garbled.ext]
    spill $path [string map [list " \"a_n7_n90#\" 0 2520,388" ""] $array_ext]
    set result [run_case array ext $path mag [file join $scratch array.mag]]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch garbled.ext] line 8: a npn13g2 device needs a substrate and 3 terminals (10 fields), and the line has 7"]

test checker-unknown-model {a device model that the checker does not know is refused} {
    set path [file join $scratch unknown_model.ext]
    spill $path [string map [list "device msubckt npn13g2 -203 -494" "device msubckt npn13g2x -203 -494"] $array_ext]
    set result [run_case array ext $path mag [file join $scratch array.mag]]
    lines_with $result "FAIL*unknown device model 'npn13g2x'*"
} [list "FAIL the checker could not run: [file join $scratch unknown_model.ext] line 8: unknown device model 'npn13g2x', the checker knows npn13G2, sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, rppd, rsil, rhigh and cap_cmim"]

test checker-truncated-layout {a layout file without its end line fails as truncated} {
    set path [file join $scratch truncated.mag]
    set text [slurp [file join $scratch array.mag]]
    spill $path [string range $text 0 [string first "<< metal1 >>" $text]]
    set result [run_case array mag $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch truncated.mag]: no end line, so the layout file is truncated"]

test checker-no-devices {a cell with no devices fails} {
    set result [run_case empty mag [file join $scratch array.mag]]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL the extraction of empty holds no devices, so there is nothing to check}}}

# MOS devices and resistors
test checker-mos-groups {MOS devices group by gate and the unordered drain and source, two parallel resistors form a loop} {
    set result [run_case mos]
    concat [verdict $result] [lines_with $result "chain*"] [lines_with $result "group*"] [lines_with $result "dummy group*"]
} {PASS {chain rppd loop through N1 (fixed): 2 segments of 1.000 x 4.000 um, centroid (0.750, 2.500) um, offset 0.0000 um} {group sg13_lv_nmos G=GA D/S=DA,S bulk=VSS (fixed): 2 units, centroid (0.750, 0.000) um, offset 0.0000 um} {group sg13_lv_nmos G=GB D/S=DB,S bulk=VSS (fixed): 2 units, centroid (0.750, 0.000) um, offset 0.0000 um} {dummy group sg13_lv_nmos G=VSS D/S=VSS,VSS bulk=VSS: 2 units}}

test checker-mim-groups {cap_cmim units group by their plates and need no guard ring} {
    set path [file join $scratch empty.mag]
    spill $path "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
    set result [run_case mim mag $path]
    concat [verdict $result] [lines_with $result "group*"] [lines_with $result "no guard ring*"]
} {PASS {group cap_cmim top=TOP bottom=BOT (fixed): 4 units, centroid (-10.300, -63.400) um, offset 0.0000 um} {no guard ring, and the cell holds no npn13g2 that needs one}}

# Resistor chains
set string_ext [slurp [file join $cases string.ext]]
set string_spice [slurp [file join $cases string.spice]]

test checker-string-clean {a string of two chains about one centre passes, with its dummies in one group} {
    set result [run_case string]
    concat [verdict $result] [lines_with $result "common centre*"] [lines_with $result "chain*"] [lines_with $result "dummy group*"]
} {PASS {common centre of the rppd groups (13.050, 0.000) um over 8 segments} {chain rppd A_0 to A_2 (fixed): 2 segments of 2.000 x 1.000 um, centroid (13.050, 0.000) um, offset 0.0000 um} {chain rppd B_0 to B_6 (fixed): 6 segments of 2.000 x 1.000 um, centroid (13.050, 0.000) um, offset 0.0000 um} {dummy group rppd dummies: 2 segments}}

test checker-chain-tap {a labelled tap that joins two segments does not end the chain} {
    set result [run_case string]
    list [llength [lines_with $result "chain*B_3*"]] [llength [lines_with $result "chain rppd B_0 to B_6 (fixed): 6 segments*"]]
} {0 1}

test checker-chain-tap-device {a tap that also reaches another device ends the chain there, so both halves sit off the centre} {
    set path [file join $scratch tap_device.ext]
    spill $path "[string map {"parameters rppd w=w l=l" "parameters rppd w=w l=l\nparameters sg13_lv_nmos l=l w=w a1=as p1=ps a2=ad p2=pd"} $string_ext]device msubckt sg13_lv_nmos 0 900 1 901 l=26 w=200 \"VSS\" \"B_3\" 52 0 \"VSS\" 200 13600,536 \"VSS\" 200 13600,536\n"
    set spice [file join $scratch tap_device.spice]
    spill $spice [string map {".ends string" "XM VSS B_3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n.ends string"} $string_spice]
    set result [run_case string ext $path spice $spice]
    concat [verdict $result] [lines_with $result "chain*B_*"]
} {FAIL {chain rppd B_0 to B_3 (fixed): 3 segments of 2.000 x 1.000 um, centroid (5.800, 0.000) um, offset 7.2500 um} {chain rppd B_3 to B_6 (fixed): 3 segments of 2.000 x 1.000 um, centroid (20.300, 0.000) um, offset 7.2500 um}}

foreach {name short long} {chains_ab A_0 B_0 chains_ba B_0 A_0} {
    test checker-$name "a chain of one segment beside a chain of three is judged alike in $name" {
        set result [run_case $name]
        list [verdict $result] [lines_with $result "FAIL*"] [lines_with $result "*worst fixed group*"]
    } [list FAIL [list "FAIL chain rppd $short to [string index $short 0]_1 is 0.0150 um off the common centre, over 0.01 um"] \
               [list "worst fixed group rppd $short to [string index $short 0]_1 at 0.0150 um (limit 0.01 um)"]]
}

test checker-chain-one-short {a shorted segment leaves its chain one segment short, which moves the common centre off both chains} {
    set path [file join $scratch string_short.ext]
    spill $path [string map {a_4640_n86# a_4060_n86#} $string_ext]
    set result [run_case string ext $path]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL the rppd segment at (20.300, 0.000) um has both ends on a_4060_n86#, so it is shorted} {FAIL chain rppd B_0 to B_6 has 5 segments in the layout and 6 segments in the schematic} {FAIL chain rppd A_0 to A_2 is 1.0357 um off the common centre, over 0.01 um} {FAIL chain rppd B_0 to B_6 is 0.4143 um off the common centre, over 0.01 um}}}

test checker-chain-open {a missing segment splits its chain, and neither part is in the schematic} {
    set path [file join $scratch string_open.ext]
    set lines [split [string trimright $string_ext \n] \n]
    spill $path "[join [lsearch -all -inline -not -glob $lines "device rsubckt rppd 1160 0 *"] \n]\n"
    set result [run_case string ext $path]
    list [verdict $result] [lines_with $result "FAIL*segment*"]
} {FAIL {{FAIL chain rppd a_1160_n86# to B_0 has 1 segment in the layout and no segments in the schematic} {FAIL chain rppd a_1740_n86# to B_6 has 4 segments in the layout and no segments in the schematic} {FAIL chain rppd B_0 to B_6 has no segments in the layout and 6 segments in the schematic}}}

test checker-chain-size {one segment drawn 5 nm long fails its chain} {
    set path [file join $scratch string_long.ext]
    spill $path [string map {"rppd 4060 0 4061 1 w=400 l=200" "rppd 4060 0 4061 1 w=400 l=201"} $string_ext]
    set result [run_case string ext $path]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL chain rppd B_0 to B_6 has segments of 2.000 x 1.000, 2.000 x 1.005 um in the layout and of 2.000 x 1.000 um in the schematic}}}

test checker-chain-dummy-missing {a missing dummy segment fails} {
    set path [file join $scratch string_dummy.ext]
    set lines [split [string trimright $string_ext \n] \n]
    spill $path "[join [lsearch -all -inline -not -glob $lines "device rsubckt rppd 0 0 *"] \n]\n"
    set result [run_case string ext $path]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL the rppd dummies (both ends on VSS) are 1 segment in the layout and 2 in the schematic}}}

test checker-garbled-resistor-ext {an extracted rppd line with an unreadable length is refused with its line number} {
    set path [file join $scratch garbled_rppd.ext]
    spill $path [string map {"rppd 1160 0 1161 1 w=400 l=200" "rppd 1160 0 1161 1 w=400 l=2O0"} $string_ext]
    set result [run_case string ext $path mag [file join $scratch array.mag]]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch garbled_rppd.ext] line 10: cannot read l=2O0 of a rppd device"]

test checker-garbled-resistor-spice {a schematic rppd line that lost a net is refused with its line number} {
    set path [file join $scratch garbled_rppd.spice]
    spill $path [string map {"XB_2 B_1 B_2 VSS rppd" "XB_2 B_1 VSS rppd"} $string_spice]
    set result [run_case string spice $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch garbled_rppd.spice] line 6: a rppd device needs 3 nets, and the line has 2"]

test checker-negative-resistor-spice {a schematic rppd segment of negative width is refused} {
    set path [file join $scratch negative_rppd.spice]
    spill $path [string map {"XB_2 B_1 B_2 VSS rppd w=2e-6" "XB_2 B_1 B_2 VSS rppd w=-2e-6"} $string_spice]
    set result [run_case string spice $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch negative_rppd.spice] line 6: cannot read w=-2e-6 of a rppd device"]

test checker-unknown-suffix-spice {a schematic rppd length with an unknown scale is refused} {
    set path [file join $scratch suffix_rppd.spice]
    spill $path [string map {"XB_2 B_1 B_2 VSS rppd w=2e-6 l=1e-6" "XB_2 B_1 B_2 VSS rppd w=2e-6 l=1x"} $string_spice]
    set result [run_case string spice $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch suffix_rppd.spice] line 6: cannot read l=1x of a rppd device"]

# Layout scale
test checker-mag-lambda {a layout written in lambda without a magscale line gives the ring at its drawn size} {
    set box [device_box [file join $cases string.ext]]
    set half [file join $scratch string_half.mag]
    set whole [file join $scratch string_lambda.mag]
    ring_mag $half $box 0.005
    ring_mag $whole $box 0.005 lambda 1
    set first [run_case string mag $half]
    set second [run_case string mag $whole]
    list [string match "*magscale*" [slurp $whole]] [verdict $second] [lines_with $second "guard ring 1:*"] \
        [expr {[lines_with $first "guard ring 1:*"] eq [lines_with $second "guard ring 1:*"]}]
} {0 PASS {{guard ring 1: box (-2.400, -2.400) um to (28.500, 2.400) um, sides 0.400 0.400 0.400 0.400 um (left right bottom top), 10 devices inside}} 1}

test checker-mag-unknown-kit {a layout for the made-up kit nokit is refused} {
    set path [file join $scratch nokit.mag]
    spill $path [string map {"tech ihp-sg13g2" "tech nokit"} [slurp [file join $scratch array.mag]]]
    set result [run_case array mag $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch nokit.mag]: the layout is for the technology 'nokit', and the checker reads ihp-sg13g2 only"]

test checker-mag-garbled-scale {a layout with an unreadable magscale line is refused} {
    set path [file join $scratch garbled_scale.mag]
    spill $path [string map {"magscale 1 2" "magscale 1 two"} [slurp [file join $scratch array.mag]]]
    set result [run_case array mag $path]
    lines_with $result "FAIL*"
} [list "FAIL the checker could not run: [file join $scratch garbled_scale.mag] line 3: cannot read the scale in 'magscale 1 two'"]

# Guard rings
set array_points {}
foreach line [split $array_ext \n] {
    if {[regexp {^device msubckt npn13g2 (-?\d+) (-?\d+)} $line -> x y]} {
        lappend array_points [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
    }
}

test checker-ring-closed {a closed ring passes, and the devices' own uncontacted rings are not taken as guard rings} {
    set result [run_case array ring [list bare $array_points]]
    list [verdict $result] [lines_with $result "*guard ring*"]
} {PASS {{25 pieces of tap diffusion without contacts (the device cells' own rings) taken as no guard ring} {guard ring 1: box (-3.415, -4.870) um to (30.185, 30.330) um, sides 0.400 0.400 0.400 0.400 um (left right bottom top), 25 devices inside} {guard ring 1 diffusion: one closed loop around every device inside} {guard ring 1 metal1: one closed loop around every device inside} {guard ring 1 contacts: 99 99 97 97 along left right bottom top}}}

test checker-ring-gap-right {a gap in the right side is reported at its position} {
    set result [run_case array ring [list gap {right 10.0 11.0} bare $array_points]]
    list [verdict $result] [lines_with $result "FAIL*"]
} {FAIL {{FAIL guard ring 1 diffusion is open, 25 of 25 devices can be reached from outside} {FAIL guard ring 1 diffusion gap on the right side at x = 29.985 um, from y = 10.000 to 11.000 um} {FAIL guard ring 1 metal1 is open, 25 of 25 devices can be reached from outside} {FAIL guard ring 1 metal1 gap on the right side at x = 29.985 um, from y = 10.000 to 11.000 um}}}

test checker-ring-gap-top {a gap in the top side is reported at its position} {
    set result [run_case array ring [list gap {top 5.0 5.5}]]
    lines_with $result "FAIL*gap*"
} {{FAIL guard ring 1 diffusion gap on the top side at y = 30.130 um, from x = 5.000 to 5.500 um} {FAIL guard ring 1 metal1 gap on the top side at y = 30.130 um, from x = 5.000 to 5.500 um}}

test checker-ring-metal-gap {a gap in the metal1 alone leaves the diffusion closed and fails the metal1} {
    set result [run_case array ring [list metal_gap {left 20.0 20.3}]]
    list [lines_with $result "*diffusion*"] [lines_with $result "FAIL*"]
} {{{guard ring 1 diffusion: one closed loop around every device inside}} {{FAIL guard ring 1 metal1 is open, 25 of 25 devices can be reached from outside} {FAIL guard ring 1 metal1 gap on the left side at x = -3.215 um, from y = 20.000 to 20.300 um}}}

test checker-ring-uncontacted {a ring without contacts is no guard ring} {
    set result [run_case array ring [list contacts 0]]
    lines_with $result "FAIL*"
} {{FAIL no guard ring of contacted tap diffusion encloses the npn13g2 units}}

test checker-ring-device-outside {a device outside the ring is reported} {
    set path [file join $scratch small_ring.mag]
    ring_mag $path {-3.0 -4.0 24.0 31.0} 0.005
    set result [run_case array mag $path]
    lines_with $result "FAIL*no guard ring*"
} {{FAIL the device at (27.785, -2.470) um lies in no guard ring} {FAIL the device at (27.785, 5.130) um lies in no guard ring} {FAIL the device at (27.785, 12.730) um lies in no guard ring} {FAIL the device at (27.785, 20.330) um lies in no guard ring} {FAIL the device at (27.785, 27.930) um lies in no guard ring}}

# Add a contacted tap of 0.6 x 1 um with its lower left corner at a point in um to a layout in 5 nm units
proc add_tap {path x y} {
    lassign [lmap value [list $x $y] {expr {round($value * 200)}}] x0 y0
    set tap "rect $x0 $y0 [expr {$x0 + 120}] [expr {$y0 + 200}]"
    set contact "rect [expr {$x0 + 44}] [expr {$y0 + 84}] [expr {$x0 + 76}] [expr {$y0 + 116}]"
    spill $path [string map [list "<< psubdiff >>\n" "<< psubdiff >>\n$tap\n" "<< psubdiffcont >>\n" "<< psubdiffcont >>\n$contact\n"] [slurp $path]]
}

# Plain taps beside the ring
foreach {name taps count} {plain-tap {{40 0}} "1 contacted piece" plain-taps {{40 0} {40 10}} "2 contacted pieces"} {
    test checker-$name "a cell with [llength $taps] contacted tap outside its ring runs through and passes" {
        set path [file join $scratch $name.mag]
        ring_mag $path [device_box [file join $cases array.ext]] 0.005
        foreach tap $taps {
            add_tap $path {*}$tap
        }
        set result [run_case array mag $path]
        list [verdict $result] [lines_with $result "*plain taps"] [lines_with $result "FAIL*"]
    } [list PASS [list "$count of tap diffusion around no device taken as plain taps"] {}]
}

test checker-plain-tap-inside {a contacted tap inside the ring around no device is a plain tap too} {
    set path [file join $scratch tap_inside.mag]
    ring_mag $path [device_box [file join $cases array.ext]] 0.005
    add_tap $path 1.0 1.0
    set result [run_case array mag $path]
    list [verdict $result] [lines_with $result "*plain taps"]
} {PASS {{1 contacted piece of tap diffusion around no device taken as plain taps}}}

# Layout reader
set array_mag [slurp [file join $scratch array.mag]]
foreach {name text pattern what} [list \
    mag-unparsed [string map {"timestamp 0\n" "timestamp 0\nbox 0 0 1 1\n"} $array_mag] \
        "*: unparsed line 5 'box 0 0 1 1'" "a line that the reader does not know is refused with its number" \
    mag-garbled-rect [string map {"<< metal1 >>\n" "<< metal1 >>\nrect 0 0 1e2 60\n"} $array_mag] \
        "*: unparsed line * 'rect 0 0 1e2 60'" "a rectangle with a coordinate that is not a whole number is refused" \
    mag-instances [string map {"<< end >>" "use npn13G2 npn13G2_0\n<< end >>"} $array_mag] \
        "*line *: the layout holds instances, and the checker needs a flat cell" "a layout that holds instances is refused" \
    mag-empty-truncated "magic\ntech ihp-sg13g2\n" \
        "*: no end line, so the layout file is truncated and holds no shapes" "a truncated layout without shapes is refused" \
    mag-not-magic "tech ihp-sg13g2\n<< end >>\n" \
        "*: not a Magic layout file" "a file that does not begin as a Magic layout is refused" \
] {
    test checker-$name $what {
        set path [file join $scratch $name.mag]
        spill $path $text
        set result [run_case array mag $path]
        list [verdict $result] [string match "FAIL the checker could not run: $path$pattern" [lindex [lines_with $result "FAIL*"] 0]]
    } {FAIL 1}
}

test checker-mag-triangle {a sloped tile is kept apart from the rectangles} {
    set path [file join $scratch triangle.mag]
    spill $path "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 10 10\ntri 10 0 20 10 se\n<< end >>\n"
    set layout [checker::read_layout $path]
    list [dict get $layout rects] [dict get $layout triangles] [checker::read_mag $path 0.005]
} {{metal1 {{0 0 10 10}}} {metal1 {{10 0 20 10}}} {metal1 {{0 0 10 10}}}}

# Shape merging and piece labelling
foreach {name rects count what} {
    edge     {{0 0 10 10} {10 0 20 10}}                         1 "two squares that share an edge are one piece"
    corner   {{0 0 10 10} {10 10 20 20}}                        2 "two squares that touch at a corner are two pieces"
    u        {{0 0 30 10} {0 10 10 30} {20 10 30 30}}           1 "the legs of a U join through its base"
    comb_up  {{0 0 10 10} {20 0 30 10} {5 10 25 20}}            1 "two spans below one span above are one piece"
    comb_down {{5 0 25 10} {0 10 10 20} {20 10 30 20}}          1 "one span below two spans above are one piece"
    apart    {{0 0 30 10} {0 10 10 30} {20 10 30 30} {40 0 50 30}} 2 "a bar beside a U is a piece of its own"
} {
    test checker-shapes-$name $what {
        llength [shapes::pieces $rects]
    } $count
}

test checker-shapes-marked {only the piece that holds a contact is marked, and the other is counted bare} {
    lassign [shapes::marked_pieces {{0 0 10 10} {4 4 6 6} {20 0 30 10}} {{4 4 6 6}}] found bare
    list [llength $found] [lsort [lindex $found 0]] $bare
} {1 {{0 0 10 10} {4 4 6 6}} 1}

test checker-shapes-locate {a point on the left end of a span is in it only when edges count, and the right end is outside} {
    set bands [shapes::bands {{0 0 10 10} {20 0 30 10}}]
    list [shapes::locate $bands 0 5] [shapes::locate $bands 0 5 0] [shapes::locate $bands 10 5] \
        [shapes::locate $bands 25 5] [shapes::locate $bands 5 10]
} {{0 0} {} {} {0 1} {}}

# Layers that Magic reads labels from, taken from the kit's tech file
set techfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]

test checker-label-layers-kit {the kit's input style reads Metal1 labels from 8/0, 8/2 and 8/25 and not from 8/20} {
    set layers [checker::label_layers $techfile sg13g2]
    list [lindex $layers 0] [lmap name {"MET1 8/0" "MET1PIN 8/2" "MET1TXT 8/25"} {expr {$name in $layers}}] \
        [lsearch -all -inline $layers "* 8/20"]
} {{NWELL 31/0} {1 1 1} {}}

test checker-label-layers-style {only the asked style's labels are listed, with the GDS numbers of its own calma lines} {
    set path [file join $scratch two_styles.tech]
    spill $path "tech\n nokit\nend\n\ncifinput\nstyle first\n labels AAA\n calma AAA 1 0\nstyle second variants ()\n labels BBB,CCC port\n labels AAA\n calma BBB 2 5\n calma AAA 3 0\nend\n\ncifoutput\nstyle second\n labels DDD\nend\n"
    list [checker::label_layers $path first] [checker::label_layers $path second]
} {{{AAA 1/0}} {{BBB 2/5} CCC {AAA 3/0}}}

test checker-label-layers-include {a label style in an included file is found} {
    spill [file join $scratch included.tech] "cifinput\nstyle inner\n labels XXX\n calma XXX 7 25\nend\n"
    set path [file join $scratch including.tech]
    spill $path "tech\n nokit\nend\ninclude included\n"
    checker::label_layers $path inner
} {{XXX 7/25}}

foreach {name text style pattern what} {
    missing-include "tech\nend\ninclude nothing\n" inner "* includes nothing, which is not in *" \
        "a tech file that includes a file which is not there is refused"
    unknown-style "cifinput\nstyle inner\n labels XXX\nend\n" nostyle "* has no GDS input style nostyle" \
        "a style that the tech file lacks is refused"
    no-labels "cifinput\nstyle inner\n calma XXX 7 0\nend\n" inner "the GDS input style inner of * reads labels from no layer" \
        "a style that reads labels from no layer is refused"
} {
    test checker-label-layers-$name $what {
        set path [file join $scratch $name.tech]
        spill $path $text
        list [catch {checker::label_layers $path $style} message] [string match $pattern $message]
    } {1 1}
}

test checker-label-layers-missing {a tech file that is not there is refused} {
    list [catch {checker::label_layers [file join $scratch nokit.tech] sg13g2} message] $message
} [list 1 "no Magic tech file [file join $scratch nokit.tech]"]

# Command line of the run
foreach {name arguments} {
    none {}
    option-alone {-gds}
    unknown-option {-nokit folder cell}
    no-cell {-gds folder}
} {
    test checker-run-usage-$name "the run refuses the arguments '$arguments' with one usage line" {
        set status [catch {exec [info nameofexecutable] [file join $root check run.tcl] {*}$arguments} output]
        list $status [lindex $::errorCode 2] [lsearch -all -inline [split $output \n] "usage:*"]
    } {1 2 {{usage: run.tcl ?-gds FOLDER? ?-schematic FOLDER? ?-work FOLDER? CELL ...}}}
}

# The kit's real npn13G2 array, built and checked in Magic
set rcfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set gds [file join $scratch gds]
set magic_folder [file join $scratch magic]
file mkdir $gds $magic_folder

puts "building npn_array_1x8 from the kit's npn13G2 cell with Magic"
set here [pwd]
cd $magic_folder
set env(BEDTRIM_CELL) npn_array_1x8
set env(BEDTRIM_OUT) [file join $gds npn_array_1x8.gds]
set built [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root layout build.tcl] </dev/null >& build.log}]
cd $here

puts "checking npn_array_1x8 in Magic"
set status [catch {exec [info nameofexecutable] [file join $root check run.tcl] -gds $gds -work [file join $scratch work] npn_array_1x8} output]
set output [split $output \n]

# Let Magic write one cell with even coordinates and one with an odd coordinate
puts "writing two small layouts with Magic"
set scale_folder [file join $scratch magic_scale]
file mkdir $scale_folder
spill [file join $scale_folder scale.tcl] "load even\nbox 0um 0um 2um 1um\npaint metal1\nsave even\nload odd\nbox 0.005um 0um 2um 1um\npaint metal1\nsave odd\nquit -noprompt\n"
cd $scale_folder
set scale_written [catch {exec magic -dnull -noconsole -rcfile $rcfile scale.tcl </dev/null >& scale.log}]
cd $here

test checker-kit-mag-scale {a layout that Magic writes in lambda reads at the same scale as one in half lambda} {
    set even [file join $scale_folder even.mag]
    set odd [file join $scale_folder odd.mag]
    list $scale_written [string match "*magscale*" [slurp $even]] [string match "*magscale 1 2*" [slurp $odd]] \
        [dict get [checker::read_mag $even 0.005] metal1] [dict get [checker::read_mag $odd 0.005] metal1]
} {0 0 1 {{0 0 400 200}} {{1 0 400 200}}}

test checker-kit-built {Magic builds the 1:8 array of the kit's npn13G2} {
    list $built [file exists [file join $gds npn_array_1x8.gds]]
} {0 1}

test checker-kit-terminals {Magic writes an npn13g2 as substrate, base, emitter and collector, with an emitter node of its own} {
    set extraction [checker::read_ext [file join $scratch work npn_array_1x8 checker_flat.ext]]
    set centre {}
    foreach device [dict get $extraction devices] {
        if {[dict get $device x] == 2677 && [dict get $device y] == 2546} {
            set centre [dict get $device nets]
        }
    }
    list [dict get $centre sub] [dict get $centre B] [dict get $centre C] [string match a_*# [dict get $centre E]]
} {VSS B1 C1 1}

test checker-kit-array {the checker passes the 1:8 array with Q1 and Q2 grouped and every dummy in place} {
    set wanted {
        "npn_array_1x8: PASS"
        "  group npn13g2 C=C1 B=B1 (fixed): 1 unit, centroid (13.385, 12.730) um, offset 0.0000 um"
        "  group npn13g2 C=C2 B=B2 (fixed): 8 units, centroid (13.385, 12.730) um, offset 0.0000 um"
        "  dummy ring: grid 5 x 5 at pitch 7.200 x 7.600 um, 16 ring positions, 16 dummies in place, 0 missing (0 of them wired off VSS)"
        "  guard ring 1 diffusion: one closed loop around every device inside"
        "  guard ring 1 metal1: one closed loop around every device inside"
    }
    list $status [lmap line $wanted {expr {$line in $output}}]
} {0 {1 1 1 1 1 1}}

test checker-kit-missing-gds {the run fails on a cell whose GDS is missing} {
    set status [catch {exec [info nameofexecutable] [file join $root check run.tcl] -gds $gds -work [file join $scratch work] npn_array_2x2} output]
    list $status [lsearch -inline -glob [split $output \n] "*no GDS file*"]
} [list 1 "  FAIL the checker could not run: no GDS file [file join $gds npn_array_2x2.gds]"]

# Port labels that Magic reads, or does not, on one nmos beside a plain tap
proc move_texts {from to layer datatype {keep {}}} {
    set handle [open $from rb]
    set data [read $handle]
    close $handle

    # Buffer each text element up to its end, because its name comes after its layer
    set out ""
    set text {}
    set moved 0
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            break
        }
        set record [string range $data $at [expr {$at + $length - 1}]]
        incr at $length
        if {$type != 12 && ![llength $text]} {
            append out $record
            continue
        }
        lappend text $record
        if {$type == 25} {
            set name [string trimright [string range $record 4 end] \0]
        }
        if {$type == 17} {
            if {$name ni $keep} {
                incr moved
                set text [lmap record $text {
                    binary scan $record @2cu kind
                    switch -- $kind {
                        13 {binary format SucucS 6 13 2 $layer}
                        22 {binary format SucucS 6 22 2 $datatype}
                        default {set record}
                    }
                }]
            }
            append out [join $text ""]
            set text {}
        }
    }
    set handle [open $to wb]
    puts -nonewline $handle "$out[string range $data $at end]"
    close $handle
    return $moved
}

puts "drawing nmos_tap with Magic"
set label_folder [file join $scratch labels]
file mkdir $label_folder
set env(BEDTRIM_CASE_FOLDER) $label_folder
cd $label_folder
set label_drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $cases nmos_tap.tcl] </dev/null >& draw.log}]
cd $here
spill [file join $label_folder nmos_tap.spice] "* nmos beside a substrate tap\n.subckt nmos_tap D G S VSS\nXM1 D G S VSS sg13_lv_nmos w=1u l=0.2u\n.ends\n"

# Check the cell with its texts on one GDS layer, all of them or all but those kept
proc check_labels {name layer datatype {keep {}}} {
    global label_folder root
    set folder [file join $label_folder $name]
    file mkdir $folder
    set moved [move_texts [file join $label_folder nmos_tap.gds] [file join $folder nmos_tap.gds] $layer $datatype $keep]
    puts "checking nmos_tap with $moved texts on $layer/$datatype"
    set status [catch {exec [info nameofexecutable] [file join $root check run.tcl] -gds $folder \
                           -schematic $label_folder -work [file join $folder work] nmos_tap} output]
    return [list $status $moved [split $output \n]]
}

set unread_prefix "  FAIL no port label was read from [file join $label_folder ignored nmos_tap.gds], so Magic named every net itself. Magic's GDS input style sg13g2 reads labels from these layers only: "

foreach {name layer datatype} {text 8 25 pin 8 2} {
    test checker-labels-$name "the nmos beside a plain tap passes with its labels on Metal1 $layer/$datatype" {
        lassign [check_labels $name $layer $datatype] status moved output
        list $label_drawn $status $moved [lsearch -inline -regexp $output {^nmos_tap: (PASS|FAIL)}] \
            [lsearch -inline -glob $output "*plain taps"] [llength [lsearch -all -glob $output "*no port label*"]]
    } {0 0 4 {nmos_tap: PASS} {  1 contacted piece of tap diffusion around no device taken as plain taps} 0}
}

test checker-labels-ignored {the nmos with its labels on Metal1 8/20, which Magic does not read, fails and names the layers that it reads} {
    lassign [check_labels ignored 8 20] status moved output
    set line [lsearch -inline -glob $output "*no port label*"]
    set layers [split [string range $line [string length $unread_prefix] end] ,]
    list $status $moved [string match "$unread_prefix*" $line] [lmap name {"MET1 8/0" "MET1PIN 8/2" "MET1TXT 8/25"} {expr {" $name" in $layers || $name in $layers}}] \
        [lsearch -all -inline $layers "* 8/20"] [lsearch -inline -regexp $output {^nmos_tap: (PASS|FAIL)}]
} {1 4 1 {1 1 1} {} {nmos_tap: FAIL (3 failures)}}

test checker-labels-one-read {one label that Magic reads is enough for the label check, and the nets without a label fail the groups} {
    lassign [check_labels one_read 8 20 VSS] status moved output
    list $status $moved [llength [lsearch -all -glob $output "*no port label*"]] [lsearch -all -inline -glob $output "  FAIL group*"]
} {1 3 0 {{  FAIL group sg13_lv_nmos G=G D/S=D,S bulk=VSS has 0 units in the layout and 1 in the schematic} {  FAIL group sg13_lv_nmos G=a_90_260# D/S=a_0_0#,a_140_0# bulk=VSS has 1 unit in the layout and 0 in the schematic}}}

cleanupTests
