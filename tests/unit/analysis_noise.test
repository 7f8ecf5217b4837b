# Noise sum of the hand analysis and the single-device figures under it

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]

# Relative difference of two numbers
proc relative {value reference} {
    return [expr {abs($value / $reference - 1.0)}]
}

puts "single devices against their own .noise"
set design [hand::sized]
set source [hand::mos pmos [dict get $design source_w] [dict get $design source_l] [dict get $design i_branch] 0.22 tt]
set pair [hand::mos nmos [dict get $design pair_w] [dict get $design pair_l] [expr {[dict get $design i_tail] / 2.0}] 0.3 tt 0.3]

# Op figures against the .noise spectrum of one device
foreach {name figures} [list pmos $source nmos $pair] {
    test noise-device-$name-flicker "$name 1/f density at 1 Hz matches .noise within 1 %" -body {
        expr {[relative [dict get [hand::mos_noise_check $figures] flicker_ratio] 1.0] < 0.01}
    } -result 1

    test noise-device-$name-white "$name white density matches .noise within 1 %" -body {
        expr {[relative [dict get [hand::mos_noise_check $figures] white_ratio] 1.0] < 0.01}
    } -result 1

    test noise-device-$name-exponent "$name 1/f exponent from 1 and 10 Hz is the model's" -body {
        expr {abs([dict get [hand::mos_noise_check $figures] exponent] - [dict get $figures ef]) < 0.01}
    } -result 1

    test noise-device-$name-kit "$name 1/f from the kit's NFA, NFB, NFC and TOXO within 20 % of the run" -body {
        set kit [hand::mos_flicker_kit $name [dict get $figures w] [dict get $figures l] tt [dict get $figures gm_id]]
        expr {[relative $kit [dict get $figures svg_flicker]] < 0.2}
    } -result 1

    test noise-device-$name-ceiling "$name gm/ID lies below the weak-inversion ceiling 1 / VT" -body {
        expr {[dict get $figures gm_id] > 0 && [dict get $figures gm_id] < 1.0 / [hand::thermal_voltage 27]}
    } -result 1
}

test noise-device-negative-current {a negative drain current is refused} -body {
    hand::mos pmos 10e-6 1e-6 -1e-6 0.2 tt
} -returnCodes error -result {mos: the drain current must be a positive number, not '-1e-6'}

test noise-device-zero-length {a zero length is refused} -body {
    hand::mos nmos 10e-6 0 1e-6 0.2 tt
} -returnCodes error -result {mos: L must be a positive number, not '0'}

test noise-device-negative-vsb {a forward body bias is refused} -body {
    hand::mos nmos 10e-6 1e-6 1e-6 0.2 tt -0.1
} -returnCodes error -result {mos: VSB must be a number of at least 0, not '-0.1'}

test noise-device-unknown-type {an unknown device type is refused} -body {
    hand::mos jfet 10e-6 1e-6 1e-6 0.2 tt
} -returnCodes error -result {mos: unknown device type 'jfet', known are nmos, pmos}

test noise-device-unknown-corner {an unknown corner is refused} -body {
    hand::mos nmos 10e-6 1e-6 1e-6 0.2 nowhere
} -returnCodes error -result {corner: unknown corner 'nowhere', known are tt, ss_cold_low, ff_hot_low, fs_high}

# Band integral
test noise-band-analytic {Simpson's rule in ln f matches the closed form for 1/f and white noise through one pole} -body {
    set white 1e-14
    set flicker 1e-11
    set pole 8000.0
    set closed [expr {$white * $pole * (atan(1e5 / $pole) - atan(100.0 / $pole))
        + $flicker * (log(1e3) - 0.5 * log((1.0 + pow(1e5 / $pole, 2)) / (1.0 + pow(100.0 / $pole, 2))))}]
    expr {[relative [hand::band_power $white $flicker 1.0 $pole 100.0 1e5] $closed] < 1e-6}
} -result 1

test noise-band-empty {a band whose upper edge is not above its lower edge is refused} -body {
    hand::band_power 1e-14 0 1 8000.0 100.0 100.0
} -returnCodes error -result {band_power: the band's upper edge must be above 100.0 Hz, not '100.0'}

test noise-band-just-open {a band 1 Hz wide is integrated} -body {
    expr {[hand::band_power 1e-14 0 1 1e9 100.0 101.0] > 0}
} -result 1

# Weights of the core
test noise-weights-review {the review's core (M 1, N 48, R1 100 kOhm, R2 370 kOhm) weighs three sources 1.71 times one} -body {
    set review [hand::sized]
    dict set review m 1
    dict set review n 48
    dict set review switched {}
    dict set review code_default 0
    dict set review r1 100e3
    dict set review r2 370e3
    dict set review r3 212e3
    set w [hand::core_weights tt $review]
    set three [expr {sqrt(pow([dict get $w node_a], 2) + pow([dict get $w node_b], 2) + pow([dict get $w output], 2)) / [dict get $w output]}]
    list [format %.2f $three] [format %.1f [dict get $w amplifier]]
} -result {1.71 3.0}

# Sum at the current design
puts "noise sum at the current design"
set sum [hand::noise_sum]
puts "noise contributions in uVrms: $sum"

test noise-sum-rss {the total is the RSS of the contributions} -body {
    set power 0.0
    dict for {name value} [dict remove $sum total] {
        set power [expr {$power + $value * $value}]
    }
    expr {[relative [dict get $sum total] [expr {sqrt($power)}]] < 1e-9}
} -result 1

test noise-sum-items {every source of the topology is in the sum} -body {
    lsort [dict keys $sum]
} -result {cascodes filter load npn pair r1 r2a r2b r3 sources total}

test noise-sum-limit {the total at the current design is within 60 uVrms} -body {
    hand::noise_check [dict get $sum total]
} -result ok

test noise-density-rss {the density at 1 kHz is the RSS of its parts} -body {
    set density [hand::noise_density 1e3]
    set power 0.0
    dict for {name value} [dict remove $density total] {
        set power [expr {$power + $value * $value}]
    }
    expr {[relative [dict get $density total] [expr {sqrt($power)}]] < 1e-9}
} -result 1

test noise-density-zero-frequency {a frequency of 0 Hz is refused} -body {
    hand::noise_density 0
} -returnCodes error -result {noise_density: the frequency must be a positive number, not '0'}

# Limit
test noise-limit-at {60 uVrms is within the limit} -body {
    hand::noise_check 60.0
} -result ok

test noise-limit-just-past {60.001 uVrms is above the limit} -body {
    hand::noise_check 60.001
} -returnCodes error -result {noise_check: 60.001 uVrms at VREF is above the limit of 60 uVrms}

test noise-limit-garbled {a total that is not a number is refused} -body {
    hand::noise_check lots
} -returnCodes error -result {noise_check: the total must be a number of at least 0 uVrms, not 'lots'}

# Bad input
test noise-unknown-corner {an unknown corner is refused} -body {
    hand::noise_sum nowhere
} -returnCodes error -result {corner: unknown corner 'nowhere', known are tt, ss_cold_low, ff_hot_low, fs_high}

test noise-negative-resistance {a negative filter resistor is refused} -body {
    set bad [hand::sized]
    dict set bad filter_r -250e3
    hand::noise_sum tt $bad
} -returnCodes error -result {noise_sources: the design's filter_r must be a positive number, not '-250e3'}

test noise-negative-current {a negative tail current is refused} -body {
    set bad [hand::sized]
    dict set bad i_tail -5e-6
    hand::noise_sum tt $bad
} -returnCodes error -result {noise_sources: the design's i_tail must be a positive number, not '-5e-6'}

cleanupTests
