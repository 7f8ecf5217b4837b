# PSR at DC of the hand analysis

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]

set corners [hand::corner_names]

# Every corner at the current design
puts "PSR at the current design"
foreach corner $corners {
    set detail($corner) [hand::psr_detail $corner]
    puts [format {%s: %.1f dB (one gout at the output %.1f dB, output source without cascode %.1f dB)} \
        $corner [dict get $detail($corner) psr_db] [dict get $detail($corner) bound_db] [dict get $detail($corner) uncascoded_db]]

    test psr-$corner-limit "PSR at DC at $corner is within -55 dB" -body {
        hand::psr_check [hand::psr_dc $corner]
    } -result ok

    test psr-$corner-pg-shift "the loop moves PG by a little more than VDD at $corner" -body {
        set shift [dict get $detail($corner) pg_shift]
        expr {$shift > 1.0 && $shift < 1.001}
    } -result 1

    test psr-$corner-uncascoded "an output source without cascode fails -55 dB at $corner, as the review measured" -body {
        expr {[dict get $detail($corner) uncascoded_db] > -55.0}
    } -result 1
}

test psr-residual-below-bound {the residual with the PG shift is below one whole gout at the output} -body {
    set below 1
    foreach corner $corners {
        if {[dict get $detail($corner) psr_db] > [dict get $detail($corner) bound_db]} {
            set below 0
        }
    }
    set below
} -result 1

# Worst corner
test psr-highest-one-order {the higher of two values is picked} -body {
    hand::highest {tt -76.4 ss_cold_low -76.9}
} -result {tt -76.4}

test psr-highest-other-order {the higher of two values is picked in the other order} -body {
    hand::highest {ss_cold_low -76.9 tt -76.4}
} -result {tt -76.4}

test psr-worst-both-orders {the worst corner does not depend on the order of the corners} -body {
    expr {[hand::psr_worst {tt ss_cold_low ff_hot_low}] eq [hand::psr_worst {ff_hot_low ss_cold_low tt}]}
} -result 1

test psr-highest-garbled {a value that is not a number is refused} -body {
    hand::highest {tt -76.4 ss_cold_low low}
} -returnCodes error -result {highest: value of ss_cold_low is not a number: 'low'}

# Limit
test psr-limit-at {-55 dB is within the limit} -body {
    hand::psr_check -55.0
} -result ok

test psr-limit-just-past {-54.999 dB is above the limit} -body {
    hand::psr_check -54.999
} -returnCodes error -result {psr_check: PSR of -54.999 dB is above the limit of -55 dB}

test psr-limit-garbled {a PSR that is not a number is refused} -body {
    hand::psr_check good
} -returnCodes error -result {psr_check: the PSR must be a number of dB, not 'good'}

# Bad input
test psr-unknown-corner {an unknown corner is refused} -body {
    hand::psr_dc nowhere
} -returnCodes error -result {corner: unknown corner 'nowhere', known are tt, ss_cold_low, ff_hot_low, fs_high}

test psr-negative-resistance {a negative R3 is refused} -body {
    set bad [hand::sized]
    dict set bad r3 -80e3
    hand::psr_dc tt $bad
} -returnCodes error -result {operating_point: the design's r3 must be a positive number, not '-80e3'}

test psr-negative-current {a negative tail current is refused} -body {
    set bad [hand::sized]
    dict set bad i_tail -5e-6
    hand::psr_dc tt $bad
} -returnCodes error -result {operating_point: the design's i_tail must be a positive number, not '-5e-6'}

cleanupTests
