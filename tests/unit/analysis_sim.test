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
# 8 code points, 4 AC points and 2 noise sweeps of 61 points, one thread each. Every resistor
# is a chain of drawn segments, so a DC point takes about 0.4 s.
# The first point at ff_hot_low needs gmin and source stepping. The bench values come
# from the hand analysis's single-device runs, which it keeps in build/analysis/mos.
set design [hand::sized]
set runs [dict create]
set corners [hand::corner_names]

# Start every core run at once, a thread each, so that the tests below read finished runs.
# A run that fails here fails again, with its message, in the test that reads it.
proc psr_gain {corner} {
    if {[info commands ::hand::psr_detail] eq ""} {
        return 1e4
    }
    return [dict get [hand::psr_detail $corner $::design] amplifier_gain]
}
set specs [list [hand::spice_core_run sim_code_tt code.sp $design tt 0] [hand::spice_core_run sim_rppd rppd.sp $design tt]]
foreach corner $corners {
    lappend specs [hand::spice_core_run sim_temp_$corner temp.sp $design $corner {} {} -40]
    lappend specs [hand::spice_core_run sim_psr_$corner psr.sp $design $corner {} [list gain [psr_gain $corner]]]
}
foreach corner {tt ss_cold_low} {
    lappend specs [hand::spice_core_run sim_noise_$corner noise.sp $design $corner]
}
set hot [dict get [hand::corner ff_hot_low] temp]
foreach {name corner overrides} [list \
        point_leak_0 ff_hot_low {leak_a 0.0} point_leak_100n ff_hot_low {leak_a 100e-9} \
        point_vos_zero tt {vos 0.0} point_vos_up tt {vos 1e-3}] {
    lappend specs [hand::spice_core_run sim_$name point.sp $design $corner {} $overrides]
}
puts "running [llength $specs] core decks, [hand::spice_jobs] at a time"
catch {hand::spice_batch $specs}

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

test spice_batch-one-fails {of two decks run together, the garbled one fails by name and the good one would have passed} -body {
    hand::spice_batch [list \
        [list batch_good "Good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"x = 1\"\n.endc\n.end\n" {} {}] \
        [list batch_bad "Bad\nV1 a 0 1\nR1 a\nXq a b nothing\n.control\nop\necho \"x = 1\"\n.endc\n.end\n" {} {}]] 2
} -returnCodes error -match glob -result {spice_run: ngspice * on batch_bad*}

test spice_batch-reuse {a finished run with the same inputs is read back without running ngspice} -body {
    set deck "Reuse\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"x = 2\"\n.endc\n.end\n"
    hand::spice_run runner_reuse $deck {}
    set saved $::env(PATH)
    set ::env(PATH) [join [list [file join [temporaryDirectory] no_tools] $saved] :]
    set log [file join $root build analysis runner_reuse ngspice.out]
    set before [file mtime $log]
    after 1100
    set figures [hand::spice_run runner_reuse $deck {}]
    list $figures [expr {[file mtime $log] == $before}]
} -cleanup {
    set ::env(PATH) $saved
} -result {{x 2} 1}

test spice_jobs-garbled {a job count that is not a whole number of at least 1 is refused, in both forms} -setup {
    set saved [expr {[info exists ::env(BEDTRIM_JOBS)] ? $::env(BEDTRIM_JOBS) : {}}]
} -body {
    set ::env(BEDTRIM_JOBS) 0
    set zero [catch {hand::spice_jobs} first]
    set ::env(BEDTRIM_JOBS) two
    set word [catch {hand::spice_jobs} second]
    list $zero $first $word $second
} -cleanup {
    if {$saved eq {}} {unset ::env(BEDTRIM_JOBS)} else {set ::env(BEDTRIM_JOBS) $saved}
} -result {1 {spice_jobs: '0' is not a count of runs} 1 {spice_jobs: 'two' is not a count of runs}}

test spice_params-corner {an unknown corner fails} -body {
    hand::spice_params_text {corner nocorner}
} -returnCodes error -match glob -result {corner: unknown corner 'nocorner'*}

test spice_params-value {a value that is not a number fails} -body {
    hand::spice_params_text {vdd high}
} -returnCodes error -result {spice_params_text: parameter vdd is 'high', not a number}

test spice_chains-counts {each chain holds its resistor's drawn segment count, as one kit rppd a segment} {
    set text [hand::spice_chains $design]
    set sizes {segment 1 segment_10 10 segment_100 100}
    set found {}
    dict for {name count} [hand::segment_counts $design] {
        set body [lindex [regexp -inline "\\.subckt chain_$name a b\n(.*?)\\.ends" $text] 1]
        set total 0
        foreach {- part} [regexp -all -inline -line {^X\d+ \S+ \S+ (\S+)$} $body] {
            incr total [dict get $sizes $part]
        }
        lappend found [expr {$total == $count}]
    }
    list $found [regexp -all -line {^XR a b 0 rppd w=\{rppd_w\} l=\{rppd_l\} b=0$} $text] [regexp -all -line {m=} $text]
} {{1 1 1 1} 1 0}

test spice_chains-top {the string above the code-32 tap holds 31 segments} {
    dict get [hand::segment_counts $design] r3_top
} 31

test spice_units-count {one npn line a unit, Q1 at A and the rest of the M N units at C} {
    set text [hand::spice_units $design]
    set m [dict get $design m]
    list [regexp -all -line {^XQ1_\d+ a a 0 0 npn13G2} $text] \
        [expr {[regexp -all -line {^X(Q2|S\d+)_\d+ c \S+ 0 0 npn13G2} $text] == $m * [dict get $design n]}] \
        [regexp -all -line {m=} $text]
} [list [dict get $design m] 1 0]

# Resistors

# One drawn segment at three temperatures, with the hand's segment printed beside it
proc segment_run {} {
    return [run_once segment [list hand::spice_run sim_segment [file join $::root bench analysis segment.sp] \
        [dict create corner tt rppd_w [dict get $::design rppd_w] rppd_l [dict get $::design rppd_l]]]]
}

test segment-within-0.05pct {the hand's segment agrees with ngspice within 0.05 % at -40, 27 and 125 C} {
    set figures [segment_run]
    set inside 1
    foreach celsius {-40 27 125} simulated [dict get $figures segment_ohms] {
        set hand [dict get [hand::segment $design $celsius] ohms]
        set inside [expr {[compare "segment at $celsius C (ohm)" $hand $simulated [percent $hand $simulated] 0.05% ohm] && $inside}]
    }
    set inside
} 1

test segment-long-tc-fails {a segment that takes the body's TC alone, as a long rppd does, misses ngspice by over 1 % at 125 C} {
    set figures [segment_run]
    set simulated [lindex [dict get $figures segment_ohms] 2]
    set p [hand::rppd_parameters typ]
    set long [expr {[dict get [hand::segment $design] ohms] * (1.0 + [dict get $p tc1] * 98.0 + [dict get $p tc2] * 98.0 * 98.0)}]
    expr {abs([percent $long $simulated]) > 1.0}
} 1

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
    set simulated [hand::curve_peak [dict get $figures temp] [dict get $figures vref]]
    set hand [hand::tpeak_numeric $design tt]
    compare "Tpeak numeric, tt" $hand $simulated [expr {$simulated - $hand}] 10 C
} 1

test tpeak-closed-tt-within-10C {Tpeak by (2.23) redone agrees with the sweep's peak within 10 C} {
    set figures [sweep tt]
    set simulated [hand::curve_peak [dict get $figures temp] [dict get $figures vref]]
    set hand [hand::tpeak_closed $design tt]
    compare "Tpeak closed form, tt" $hand $simulated [expr {$simulated - $hand}] 10 C
} 1

foreach corner $corners {
    test tc-$corner-within-30pct "TC by (2.1) at $corner agrees with the sweep within 30 %" {
        set figures [sweep $corner]
        set simulated [hand::curve_tc [dict get $figures temp] [dict get $figures vref]]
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
        set gain [psr_gain $corner]
        set figures [run_once psr_$corner [list hand::spice_core sim_psr_$corner psr.sp $design $corner {} [list gain $gain]]]
        set hand [hand::psr_dc $corner $design]
        set simulated [dict get $figures psr_dc_db]
        compare "PSR at DC, $corner, amplifier gain [format %.1f $gain]" $hand $simulated [expr {$simulated - $hand}] 6 dB
    } -result 1
}

# Errors that the chopper never sees, against a shift of the simulated core

test leak-shift-within-10pct {100 nA into node A at 125 C, ff_hot_low, moves VREF as the hand's core says within 10 %} {
    set clean [dict get [run_once point_leak_0 [list hand::spice_core sim_point_leak_0 point.sp $design ff_hot_low {} {leak_a 0.0}]] vref]
    set leaky [dict get [run_once point_leak_100n [list hand::spice_core sim_point_leak_100n point.sp $design ff_hot_low {} {leak_a 100e-9}]] vref]
    set with $design
    dict set with leak_a 100e-9
    set hand [expr {[dict get [hand::core $with $hot ff_hot_low] vref] - [dict get [hand::core $design $hot ff_hot_low] vref]}]
    set simulated [expr {$leaky - $clean}]
    compare "VREF shift for 100 nA into node A" [expr {$hand * 1e3}] [expr {$simulated * 1e3}] [percent $hand $simulated] 10% mV
} 1

# A negative offset at the deck's first point can settle the core in its zero-current state,
# so the simulated gain takes 0 and +1 mV
test offset-gain-within-10pct {VREF per volt of amplifier offset at 27 C, tt, agrees within 10 %} {
    set up [dict get [run_once point_vos_up [list hand::spice_core sim_point_vos_up point.sp $design tt {} {vos 1e-3}]] vref]
    set zero [dict get [run_once point_vos_zero [list hand::spice_core sim_point_vos_zero point.sp $design tt {} {vos 0.0}]] vref]
    set simulated [expr {($up - $zero) / 1e-3}]
    set hand [hand::offset_gain $design]
    compare "VREF per volt of offset" $hand $simulated [percent $hand $simulated] 10% V/V
} 1

# Trim case by case, against the same trim run in ngspice

proc trim_pairs {} {
    set vtc [dict get [hand::tc_trim $::design 16.1] vtc]
    return [run_once trim [list apply {{design vtc} {
        list [hand::trim_cases $design $vtc] [hand::spice_trim_cases $design $vtc]
    }} $::design $vtc]]
}

test trim-codes-within-1 {the engine's rule picks the same TC code by hand and in ngspice within one code, in every case} {
    lassign [trim_pairs] hand_cases sim_cases
    set inside 1
    foreach hand $hand_cases simulated $sim_cases {
        set name "code, [dict get $hand corner], Q1 area [dict get $hand area]"
        set inside [expr {[compare $name [dict get $hand code] [dict get $simulated code] [expr {[dict get $simulated code] - [dict get $hand code]}] 1 {}] && $inside}]
    }
    set inside
} 1

test trim-tc-within-40pct {TC after trim agrees within 40 % in every case, which catches a factor of 2} {
    lassign [trim_pairs] hand_cases sim_cases
    set inside 1
    foreach hand $hand_cases simulated $sim_cases {
        set name "TC after trim, [dict get $hand corner], Q1 area [dict get $hand area]"
        set inside [expr {[compare $name [dict get $hand tc] [dict get $simulated tc] [percent [dict get $hand tc] [dict get $simulated tc]] 40% ppm/C] && $inside}]
    }
    set inside
} 1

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
