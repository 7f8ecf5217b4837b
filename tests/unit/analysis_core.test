# Hand analysis of the core and the trims

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]

set design [hand::sized]

# Kit parameters
test core-kit-nokit {a PDK_ROOT that does not hold the kit is refused} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    catch {hand::model_folder} message
    array set ::env $saved
    set message
} -match glob -result {model_folder: no model folder at */nokit/ihp-sg13g2/libs.tech/ngspice/models}

test core-kit-npn {the npn13G2 model gives nf 1.018 and tnf 1.5e-4} {
    set p [hand::npn_parameters typ]
    list [dict get $p nf] [dict get $p tnf]
} {1.018 0.00015}

test core-kit-hbt-corners {the hbt corners scale IS by 1.26 and 0.74 in both orders} {
    set typical [dict get [hand::npn_parameters typ] is]
    list [format %.2f [expr {[dict get [hand::npn_parameters bcs] is] / $typical}]] \
         [format %.2f [expr {[dict get [hand::npn_parameters wcs] is] / $typical}]]
} {1.26 0.74}

test core-kit-unknown-hbt {an unknown hbt corner is refused} -body {
    hand::npn_parameters nokit
} -returnCodes error -result {npn_parameters: unknown hbt corner 'nokit'}

test core-kit-rppd {rppd has 260, 286 and 234 ohm per square and a TC1 of 170 ppm/K} {
    list [dict get [hand::rppd_parameters typ] rsh] [dict get [hand::rppd_parameters wcs] rsh] \
         [dict get [hand::rppd_parameters bcs] rsh] [dict get [hand::rppd_parameters typ] tc1]
} {260.0 286.0 234.0 0.00017}

test core-kit-area-sigma {each npn13G2 unit has a 10 % sigma of area} {
    hand::npn_area_sigma
} 0.1

test core-kit-garbled-expression {a model expression with an unbound name is refused} -body {
    hand::model_value {4.81E-17*(Nx*0.25)*vbic_is} {nx 1}
} -returnCodes error -result {model_value: '4.81E-17*(Nx*0.25)*vbic_is' holds a name with no value}

# Bisection
test core-bisect-root {bisection finds the square root of 2 on either ordering of the bounds} {
    set f {apply {{x} {expr {$x * $x - 2.0}}}}
    list [format %.6f [hand::bisect test $f 0.0 2.0]] [format %.6f [hand::bisect test $f 2.0 0.0]]
} {1.414214 1.414214}

test core-bisect-none {bisection with no sign change between the bounds is refused} -body {
    hand::bisect test {apply {{x} {expr {$x * $x + 1.0}}}} 0.0 2.0
} -returnCodes error -result {test: no root between 0.0 and 2.0}

# Corners and inputs
test core-corner-unknown {an unknown corner is refused} -body {
    hand::corner slow_hot
} -returnCodes error -result {corner: unknown corner 'slow_hot', known are tt, ss_cold_low, ff_hot_low, fs_high}

test core-negative-resistance {a negative resistance is refused} -body {
    hand::resistance -1e3 27
} -returnCodes error -result {resistance: '-1e3' is not a positive resistance}

test core-garbled-resistance {a resistance that is not a number is refused} -body {
    hand::resistance 10k 27
} -returnCodes error -result {resistance: '10k' is not a positive resistance}

test core-zero-current {a collector current of zero is refused} -body {
    hand::vbe 0 27
} -returnCodes error -result {vbe: the collector current must be positive, not 0}

test core-code-past-top {a TC code one past the top is refused} -body {
    hand::q2_units $design 8
} -returnCodes error -result {q2_units: TC code '8' is outside 0 to 7}

test core-code-below {a TC code of -1 is refused} -body {
    hand::q2_units $design -1
} -returnCodes error -result {q2_units: TC code '-1' is outside 0 to 7}

test core-code-range {codes 0 and 7 give the fixed part and every Q2 unit} {
    list [hand::q2_units $design 0] [hand::q2_units $design 7]
} {140 182}

# VBE against an ngspice run of one npn13G2 at 1 uA (0.7569, 0.6434 and 0.5221 V at -40, 42.5 and 125 C)
test core-vbe-cold {VBE at 1 uA and -40 C is within 1 mV of ngspice} {
    expr {abs([hand::vbe 1e-6 -40] - 0.7569) < 1e-3}
} 1

test core-vbe-hot {VBE at 1 uA and 125 C is within 1 mV of ngspice} {
    expr {abs([hand::vbe 1e-6 125] - 0.5221) < 1e-3}
} 1

# Core sizing
test core-current {the sized core carries the branch current within 3 % (R1 is rounded by up to 3 segments of 1.5 %)} {
    expr {abs([dict get [hand::core $design 27.0] i] / [dict get $design i_branch] - 1.0) < 0.03}
} 1

test core-vref {the sized core gives the target VREF within one and a half R3 segments at 27 C (half from rounding, one from parity)} {
    set lsb [expr {[dict get [hand::segment $design] ohms] / [dict get $design r3]}]
    expr {abs([dict get [hand::core $design 27.0] vref] / $hand::vref_target - 1.0) < 1.5 * $lsb}
} 1

test core-rounding-parity {R2A and R2B are even, and R1 and the R3 string are not both odd} {
    set string [expr {[dict get $design r3_segments] + [lindex [hand::trim_codes $design] 1]}]
    list [expr {[dict get $design r2_segments] % 2}] [expr {[dict get $design r1_segments] % 2 && $string % 2}]
} {0 0}

test core-rounding-flattest {the rounded R1 and R2 keep VREF flatter at tzero than R1 one segment longer or shorter} {
    set unit [dict get [hand::segment $design] ohms]
    set here [expr {abs([hand::vref_slope $design [dict get $design tzero]])}]
    set flatter 1
    foreach change {-1 1} {
        set other $design
        set n1 [expr {[dict get $design r1_segments] + $change}]
        set n2 [expr {2 * int(round([dict get $design r2] / [dict get $design r1] * $n1 / 2.0))}]
        dict set other r1 [expr {$n1 * $unit}]
        dict set other r2 [expr {$n2 * $unit}]
        set flatter [expr {$flatter && $here <= abs([hand::vref_slope $other [dict get $design tzero]])}]
    }
    set flatter
} 1

test core-tpeak-agree {Tpeak by (2.23) lies within 5 C of the numeric Tpeak} {
    expr {abs([hand::tpeak_closed $design] - [hand::tpeak_numeric $design]) < 5.0}
} 1

test core-tpeak-in-range {Tpeak lies inside -40 to 125 C} {
    set tp [hand::tpeak_numeric $design]
    expr {$tp > -40 && $tp < 125}
} 1

test core-tc-positive {TC by (2.1) is positive and under 40 ppm/C at tt} {
    set tc [hand::tc $design]
    expr {$tc > 0 && $tc < 40}
} 1

# A PTAT error of 1 % changes the slope by about 0.01 x share / 300 K, in ppm/C
test core-ptat-error-sense {a positive PTAT error raises VREF at 27 C} {
    set raised $design
    dict set raised ptat_error 0.01
    expr {[dict get [hand::core $raised 27.0] vref] > [dict get [hand::core $design 27.0] vref]}
} 1

test core-ptat-error-size {a 1 % PTAT error raises VREF by the PTAT share within 10 %} {
    set raised $design
    dict set raised ptat_error 0.01
    set rise [expr {[dict get [hand::core $raised 27.0] vref] / [dict get [hand::core $design 27.0] vref] - 1.0}]
    expr {abs($rise / (0.01 * [hand::ptat_share $design]) - 1.0) < 0.1}
} 1

# Trims
# gm/ID of the main source, 16.1 /V in an ngspice run of one device
set trim [hand::tc_trim $design 16.1]

test trim-code-steps-rise {each TC code raises the PTAT term} {
    set rising 1
    set last -1.0
    foreach row [hand::code_table $design] {
        if {[lindex $row 2] <= $last} {
            set rising 0
        }
        set last [lindex $row 2]
    }
    set rising
} 1

test trim-vtc-above {VTC lies half a step above VREF at the default code} {
    set here [hand::vref_27 $design tt 4]
    set above [hand::vref_27 $design tt 5]
    expr {abs([dict get $trim vtc] - ($here + $above) / 2.0) < 1e-9 && [dict get $trim vtc] > $here}
} 1

test trim-covered {the TC code covers every corner with 3 sigma of npn mismatch} {
    dict get $trim covered
} 1

test trim-step-ppm {one TC step is worth share x step / 300 K} {
    set expected [expr {1e4 * [dict get $trim step_pct] * [dict get $trim share] / $hand::room_kelvin}]
    expr {abs([dict get $trim step_ppm] - $expected) < 1e-6}
} 1

test trim-gain-error {a gain error of 0.3 % taken for PTAT costs 10 ppm/C} {
    format %.1f [hand::tc_from_gain_error $design 0.003]
} 10.0

test trim-drift {a 1/T drift of 0.3 % costs 0.3 % x (1.287 - 0.754) / 165 C} {
    format %.2f [hand::tc_from_drift 0.003]
} 9.70

test trim-k-sigma-area {four times the source area halves K's sigma} {
    set big $design
    dict set big source_w [expr {4.0 * [dict get $design source_w]}]
    format %.3f [expr {[hand::k_sigma $design 10] / [hand::k_sigma $big 10]}]
} 2.000

test trim-k-unknown-part {an unknown part of K's sigma is refused} -body {
    hand::k_sigma $design 10 slope
} -returnCodes error -result {k_sigma: unknown part 'slope'}

test trim-segment-negative {a segment of negative length is refused} -body {
    set bad $design
    dict set bad rppd_l -1e-6
    hand::segment $bad
} -returnCodes error -result {segment: the rppd segment must have a positive size, not 2e-6 x -1e-6}

test trim-magnitude-covered {the magnitude span covers the spread left after the TC trim} {
    dict get [hand::magnitude_trim $design $trim] covered
} 1

# Segments as drawn
test segment-heads-sign {a 1 um segment falls with temperature and a 2 um segment rises, because the heads' TC is negative} {
    set short $design
    dict set short rppd_l 1e-6
    list [expr {[dict get [hand::segment $short] tc] < 0}] [expr {[dict get [hand::segment $design] tc] > 0}]
} {1 1}

test segment-heads-corner {the heads keep their value at the res corners, so a segment moves less than rsh} {
    set unit [dict get [hand::segment $design] ohms]
    set slow [dict get [hand::segment $design 27.0 wcs] ohms]
    set heads [dict get [hand::segment $design] heads]
    format %.4f [expr {($slow - $heads) / ($unit - $heads)}]
} [format %.4f [expr {286.0 / 260.0}]]

test segment-resistance-chain {a resistor of n segments at 125 C is n segments at 125 C} {
    set unit [hand::segment $design]
    set hot [dict get [hand::segment $design 125.0] ohms]
    format %.6f [expr {[hand::resistance [expr {10 * [dict get $unit ohms]}] 125.0 typ $design] / (10 * $hot)}]
} 1.000000

# Trim engine rule and cases
test sar-code-just-past {VTC just above VREF at code 4 gives code 4, just below gives code 3} {
    set here [hand::vref_27 $design tt 4]
    list [hand::sar_code $design tt [expr {$here + 1e-9}]] [hand::sar_code $design tt [expr {$here - 1e-9}]]
} {4 3}

test sar-code-groups {a design with other than seven switched groups is refused} -body {
    set bad $design
    dict set bad switched {6 6 6}
    hand::sar_code $bad tt 0.6
} -returnCodes error -result {sar_code: the engine takes 3 bits, so 7 switched groups, not 3}

test worst-case-orders {the worst case is the one of largest TC, whichever comes first} {
    set low [dict create tc 5.0 corner a]
    set high [dict create tc 9.0 corner b]
    list [dict get [hand::worst_case [list $low $high]] corner] [dict get [hand::worst_case [list $high $low]] corner]
} {b b}

test worst-case-empty {no cases is refused} -body {
    hand::worst_case {}
} -returnCodes error -result {worst_case: no cases}

test curve-tc-hand {a curve from 1.000 to 1.001 V over 100 C has a TC of 1e6 x 0.001 / (1.0005 x 100)} {
    format %.3f [hand::curve_tc {0 50 100} {1.000 1.0005 1.001}]
} [format %.3f [expr {1e6 * 0.001 / (1.0005 * 100)}]]

test curve-tc-garbled {a curve with fewer values than temperatures is refused} -body {
    hand::curve_tc {0 50 100} {1.0 1.0}
} -returnCodes error -result {curve_tc: 3 temperatures and 2 values do not make a curve}

test curve-peak-orders {the peak is found at the higher of two bumps in either order} {
    list [hand::curve_peak {0 10 20 30 40} {1.0 1.2 1.0 1.1 1.0}] [hand::curve_peak {0 10 20 30 40} {1.0 1.1 1.0 1.2 1.0}]
} {10.0 30.0}

# TC budget
set budget [hand::tc_budget $design $trim 1.0]

test tc-budget-closes {TC after trim, with the worst trim case and every error on top, closes within 40 ppm/C} {
    expr {[dict get $budget total] < 40.0}
} 1

test tc-budget-load {the load's share is nil when its diode side alternates, and counts in full when it does not} {
    set plain $design
    dict set plain load_chopped 0
    set chopped [hand::load_error $design 1.0]
    set unchopped [hand::load_error $plain 1.0]
    list [dict get $chopped tc] [expr {[dict get $unchopped tc] == [dict get $chopped unchopped_tc] && [dict get $unchopped tc] > 1.0}]
} {0.0 1}

test tc-budget-leg {a 1 x 0.5 um nmos leg costs more TC than the long pmos leg} {
    set short $design
    dict set short leg_type nmos
    dict set short leg_l 0.5e-6
    expr {[dict get [hand::leg_error $short] tc] > 10.0 * [dict get [hand::leg_error $design] tc]}
} 1

test tc-budget-injection {the quad_q row's max is the injection mismatch that the chopper's 1 ppm/C allows, within 1 %} {
    set handle [open [file join $root signoff primitives.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {name = "quad_q"\s+figure = "[^"]+"\s+max = ([0-9.eE+-]+)} $text -> max]} {
        error "signoff/primitives.toml holds no quad_q row with a max"
    }
    set limit [expr {[dict get [hand::injection_limit $design] charge] * 1e15}]
    expr {abs($max / $limit - 1.0) < 0.01}
} 1

test tc-budget-injection-scale {twice the allocated TC allows twice the charge} {
    set one [dict get [hand::injection_limit $design 1.0] charge]
    set two [dict get [hand::injection_limit $design 2.0] charge]
    format %.3f [expr {$two / $one}]
} 2.000

test tc-budget-tree {the tree's leakage shift is 18 sides times the leakage times the source resistance, and twice the leakage gives twice the TC} {
    set one [hand::tree_leak_error $design 1e-10]
    set two [hand::tree_leak_error $design 2e-10]
    list [dict get $one sides] [format %.6f [expr {[dict get $one shift] / (18 * 1e-10 * [dict get $one source])}]] \
        [format %.3f [expr {[dict get $two tc] / [dict get $one tc]}]]
} {18 1.000000 2.000}

# Budgets
test budget-current {the supply current is under 80 uA} {
    expr {[dict get [hand::supply_current $design] total] < 80e-6}
} 1

test budget-settling-order {the wcs corner settles slower than the bcs corner, in both orders of asking} {
    set slow [dict get [hand::filter_settling $design ss_cold_low] t99]
    set fast [dict get [hand::filter_settling $design fs_high] t99]
    list [expr {$slow > $fast}] [expr {[dict get [hand::filter_settling $design fs_high] t99] < [dict get [hand::filter_settling $design ss_cold_low] t99]}]
} {1 1}

test budget-settling-hand {the typical filter settles in RC ln(100)} {
    format %.1f [expr {[dict get [hand::filter_settling $design tt] t99] * 1e6}]
} [format %.1f [expr {[dict get $design filter_r] * [dict get $design filter_c] * log(100.0) * 1e6}]]

test budget-ripple-filter {the filter passes 1/sqrt(1 + (f/fc)^2) at the chopper frequency} {
    set fc [expr {1.0 / (2.0 * acos(-1) * [dict get $design filter_r] * [dict get $design filter_c])}]
    format %.4f [dict get [hand::ripple $design 1e-3] filter]
} [format %.4f [expr {1.0 / sqrt(1.0 + (250e3 / (1.0 / (2.0 * acos(-1) * 250e3 * 60e-12))) ** 2)}]]

# Report
test report-fresh {the committed hand analysis report is the generator's output} {
    set scratch [file join [temporaryDirectory] hand_analysis.rst]
    exec [info nameofexecutable] [file join $root analysis run.tcl] --rst $scratch
    set handle [open $scratch]
    set fresh [read $handle]
    close $handle
    set handle [open [file join $root doc hand_analysis.rst]]
    set committed [read $handle]
    close $handle
    file delete $scratch
    string equal $fresh $committed
} 1

cleanupTests
