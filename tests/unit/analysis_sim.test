# Hand analysis against ngspice runs of the core

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $root analysis analysis.tcl]
source [file join $root analysis spice.tcl]

# The core runs below hold 136 DC points (34 temperatures at each of the four corners),
# 8 code points, 4 AC points and 2 noise sweeps of 61 points, one ngspice at a time.
# The first point at ff_hot_low needs gmin and source stepping. The bench values come
# from the hand analysis's single-device runs, which it keeps in build/analysis/mos.
set design [hand::sized]
set runs [dict create]
set corners {tt ss_cold_low ff_hot_low fs_high}

# Run a deck once and keep its figures, or its error, for every test that reads them
proc run_once {key script} {
    global runs
    if {![dict exists $runs $key]} {
        puts "running $key"
        set status [catch {uplevel #0 $script} result]
        dict set runs $key [list $status $result]
    }
    lassign [dict get $runs $key] status result
    if {$status} {
        error $result
    }
    return $result
}

# Print one comparison and return whether it is inside the tolerance
proc compare {name hand simulated difference tolerance unit} {
    set limit [string trimright $tolerance %]
    set scale [expr {[string match *% $tolerance] ? "%" : $unit}]
    puts [format {%s: hand %.5g %s, simulated %.5g %s, difference %.3g %s (tolerance %s %s)} \
        $name $hand $unit $simulated $unit $difference $scale $limit $scale]
    return [expr {abs($difference) <= $limit}]
}

# Relative difference of simulated against hand, in percent
proc percent {hand simulated} {
    return [expr {100.0 * ($simulated - $hand) / abs($hand)}]
}

# TC by equation (2.1) over the sampled range, in ppm/C
proc tc_of {temps values} {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    return [expr {1e6 * ($high - $low) / ($mean * ([lindex $temps end] - [lindex $temps 0]))}]
}

# Temperature of the highest point, refined by a parabola through its neighbours
proc peak_of {temps values} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        return [lindex $temps $best]
    }
    lassign [lrange $values [expr {$best - 1}] [expr {$best + 1}]] left middle right
    set step [expr {[lindex $temps [expr {$best + 1}]] - [lindex $temps $best]}]
    set shift [expr {0.5 * ($left - $right) / ($left - 2.0 * $middle + $right)}]
    return [expr {[lindex $temps $best] + $shift * $step}]
}

# Temperature sweep of the core at one corner, default code
proc sweep {corner} {
    return [run_once temp_$corner [list hand::spice_core sim_temp_$corner temp.sp $::design $corner {} {} -40]]
}

# Code sweep at 27 C, tt
proc code_sweep {} {
    return [run_once code [list hand::spice_core sim_code_tt code.sp $::design tt 0]]
}

# Hand VREF and I R2 of every code at 27 C, tt
proc hand_codes {} {
    set result {}
    for {set code 0} {$code <= [llength [dict get $::design switched]]} {incr code} {
        set point [hand::core $::design 27.0 tt $code]
        lappend result [dict get $point vref] [dict get $point vbg]
    }
    return $result
}

# Runner

test spice_run-tiny {a tiny deck gives its figures, a repeated name as a list} {
    hand::spice_run runner_tiny "Divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nset num_threads=1\nop\nlet v = v(b)\necho \"vb = \$&v\"\necho \"vb = \$&v\"\n.endc\n.end\n" {}
} {vb {0.75 0.75}}

test spice_run-params {params.sp carries the values and the corner's model sections} {
    hand::spice_run runner_params "Parameter\n.include params.sp\nV1 a 0 {level}\nR1 a 0 1k\n.control\nset num_threads=1\nop\nlet v = v(a)\necho \"va = \$&v\"\n.endc\n.end\n" {corner ss_cold_low level 0.25}
    set text [hand::read_text [file join $root build analysis runner_params params.sp]]
    list [regexp {cornerMOSlv.lib mos_ss\n} $text] [regexp {cornerHBT.lib hbt_wcs\n} $text] \
        [regexp {cornerRES.lib res_wcs\n} $text] [regexp {\.param level = 0.25\n} $text]
} {1 1 1 1}

test spice_run-garbled {a garbled deck fails} -body {
    hand::spice_run runner_garbled "Garbled\nV1 a 0 1\nR1 a\nXq a b nothing\n.control\nop\necho \"x = 1\"\n.endc\n.end\n" {}
} -returnCodes error -match glob -result {spice_run: ngspice *runner_garbled*}

test spice_run-missing-vector {a deck that prints a missing vector fails} -body {
    hand::spice_run runner_vector "Missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet v = v(nothere)\necho \"x = 1\"\n.endc\n.end\n" {}
} -returnCodes error -match glob -result {spice_run: ngspice reported errors on runner_vector*}

test spice_run-missing {a missing deck fails} -body {
    hand::spice_run runner_missing [file join $root bench analysis no_such_deck.sp] {}
} -returnCodes error -match glob -result {spice_run: no deck at *no_such_deck.sp'}

test spice_run-no-figures {a deck that prints no figure fails} -body {
    hand::spice_run runner_silent "Silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n" {}
} -returnCodes error -match glob -result {spice_run: runner_silent printed no figures*}

test spice_run-name {a run name that leaves build/analysis fails} -body {
    hand::spice_run ../escape "Tiny\n.end\n" {}
} -returnCodes error -result {spice_run: '../escape' is not a plain run name}

test spice_run-nokit {a PDK_ROOT without the kit fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
} -body {
    hand::spice_run runner_nokit "Tiny\n.end\n" {}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {spice_run: no kit .spiceinit at *nokit*}

test spice_run-no-ngspice {a missing ngspice fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join [temporaryDirectory] no_tools]
    array unset ::auto_execs
} -body {
    hand::spice_run runner_no_tool "Tiny\n.end\n" {}
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {spice_run: ngspice is not on the PATH}

test spice_params-corner {an unknown corner fails} -body {
    hand::spice_params_text {corner nocorner}
} -returnCodes error -match glob -result {corner: unknown corner 'nocorner'*}

test spice_params-value {a value that is not a number fails} -body {
    hand::spice_params_text {vdd high}
} -returnCodes error -result {spice_params_text: parameter vdd is 'high', not a number}

test rppd_length-negative {a negative resistance fails} -body {
    hand::rppd_length -1e3
} -returnCodes error -result {rppd_length: '-1e3' is not a positive resistance}

test rppd_length-head {a value just below the head resistance fails, one just above passes} -body {
    set head [expr {2.0 * [dict get [hand::rppd_parameters typ] rzspec] / 2e-6}]
    list [catch {hand::rppd_length [expr {$head * 0.99}] 2e-6}] [expr {[hand::rppd_length [expr {$head * 1.01}] 2e-6] > 0}]
} -result {1 1}

test spice_units-count {one npn line a unit, Q1 at A and the rest of the M N units at C} {
    set text [hand::spice_units $design]
    set m [dict get $design m]
    list [regexp -all -line {^XQ1_\d+ a a 0 0 npn13G2} $text] \
        [expr {[regexp -all -line {^X(Q2|S\d+)_\d+ c \S+ 0 0 npn13G2} $text] == $m * [dict get $design n]}] \
        [regexp -all -line {m=} $text]
} [list [dict get $design m] 1 0]

# Resistors

test rppd-values-within-0.5pct {R1, R2 and R3 at 27 C tt are within 0.5 % of the design} {
    set figures [run_once rppd [list hand::spice_core sim_rppd rppd.sp $design tt]]
    set inside 1
    foreach name {r1 r2 r3} {
        set hand [dict get $design $name]
        set simulated [dict get $figures $name]
        set inside [expr {[compare "$name (ohm)" $hand $simulated [percent $hand $simulated] 0.5% ohm] && $inside}]
    }
    set inside
} 1

# Temperature

test tpeak-numeric-tt-within-10C {Tpeak found numerically agrees with the sweep's peak within 10 C} {
    set figures [sweep tt]
    set simulated [peak_of [dict get $figures temp] [dict get $figures vref]]
    set hand [hand::tpeak_numeric $design tt]
    compare "Tpeak numeric, tt" $hand $simulated [expr {$simulated - $hand}] 10 C
} 1

test tpeak-closed-tt-within-10C {Tpeak by (2.23) redone agrees with the sweep's peak within 10 C} {
    set figures [sweep tt]
    set simulated [peak_of [dict get $figures temp] [dict get $figures vref]]
    set hand [hand::tpeak_closed $design tt]
    compare "Tpeak closed form, tt" $hand $simulated [expr {$simulated - $hand}] 10 C
} 1

foreach corner $corners {
    test tc-$corner-within-30pct "TC by (2.1) at $corner agrees with the sweep within 30 %" {
        set figures [sweep $corner]
        set simulated [tc_of [dict get $figures temp] [dict get $figures vref]]
        set hand [hand::tc $design $corner]
        compare "TC, $corner" $hand $simulated [percent $hand $simulated] 30% ppm/C
    } 1
}

# TC code

test vref-27-tt-within-1pct {VREF at 27 C, tt and the default code agrees within 1 %} {
    set figures [code_sweep]
    set code [dict get $design code_default]
    set simulated [lindex [dict get $figures vref] $code]
    set hand [dict get [hand::core $design 27.0 tt $code] vref]
    compare "VREF at code $code" $hand $simulated [percent $hand $simulated] 1% V
} 1

test code-vref-within-1pct {VREF at every TC code agrees within 1 %} {
    set figures [code_sweep]
    set inside 1
    foreach code [dict get $figures code] simulated [dict get $figures vref] {hand -} [hand_codes] {
        set code [expr {int($code)}]
        set inside [expr {[compare "VREF at code $code" $hand $simulated [percent $hand $simulated] 1% V] && $inside}]
    }
    set inside
} 1

test code-vref-step-within-10pct {the mean VREF step from code 0 to 7 agrees within 10 %} {
    set figures [code_sweep]
    set values [dict get $figures vref]
    set simulated [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1)}]
    set hands [hand_codes]
    set hand [expr {([lindex $hands end-1] - [lindex $hands 0]) / ([llength $values] - 1)}]
    compare "VREF step a code" [expr {$hand * 1e3}] [expr {$simulated * 1e3}] [percent $hand $simulated] 10% mV
} 1

test code-vbg-within-1pct {I R2 at every TC code agrees within 1 %} {
    set figures [code_sweep]
    set inside 1
    foreach code [dict get $figures code] simulated [dict get $figures vbg] {- hand} [hand_codes] {
        set code [expr {int($code)}]
        set inside [expr {[compare "I R2 at code $code" $hand $simulated [percent $hand $simulated] 1% V] && $inside}]
    }
    set inside
} 1

test code-vbg-step-within-10pct {the mean I R2 step from code 0 to 7 agrees within 10 %} {
    set figures [code_sweep]
    set values [dict get $figures vbg]
    set simulated [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1)}]
    set hands [hand_codes]
    set hand [expr {([lindex $hands end] - [lindex $hands 1]) / ([llength $values] - 1)}]
    compare "I R2 step a code" [expr {$hand * 1e3}] [expr {$simulated * 1e3}] [percent $hand $simulated] 10% mV
} 1

# PSR at DC, with the amplifier's gain taken from the hand analysis

foreach corner $corners {
    test psr-dc-$corner-within-6dB "PSR at DC at $corner agrees with .ac within 6 dB" -body {
        if {[info commands ::hand::psr_dc] eq ""} {
            error "hand::psr_dc does not exist yet, so PSR cannot be compared"
        }
        set gain 1e4
        if {[info commands ::hand::psr_detail] ne ""} {
            set gain [dict get [hand::psr_detail $corner $design] amplifier_gain]
        }
        set figures [run_once psr_$corner [list hand::spice_core sim_psr_$corner psr.sp $design $corner {} [list gain $gain]]]
        set hand [hand::psr_dc $corner $design]
        set simulated [dict get $figures psr_dc_db]
        compare "PSR at DC, $corner, amplifier gain [format %.1f $gain]" $hand $simulated [expr {$simulated - $hand}] 6 dB
    } -result 1
}

# Noise, against the hand's sources, cascodes, resistors and npn shot noise

foreach corner {tt ss_cold_low} {
    test noise-$corner-within-20pct "output noise at $corner agrees with .noise within 20 %" -body {
        if {[info commands ::hand::noise_sum] eq ""} {
            error "hand::noise_sum does not exist yet, so noise cannot be compared"
        }
        set parts [hand::noise_sum $corner $design]
        set power 0.0
        foreach name {sources cascodes r1 r2a r2b r3 npn} {
            if {![dict exists $parts $name]} {
                error "hand::noise_sum gives no part $name"
            }
            set power [expr {$power + [dict get $parts $name] ** 2}]
        }
        set hand [expr {sqrt($power)}]
        set figures [run_once noise_$corner [list hand::spice_core sim_noise_$corner noise.sp $design $corner]]
        set simulated [dict get $figures vn_uvrms]
        compare "noise without amplifier and filter resistor, $corner" $hand $simulated [percent $hand $simulated] 20% uVrms
    } -result 1
}

cleanupTests
