# Headroom of the sources, the amplifier and the switches in the hand analysis

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]

set corners [hand::corner_names]

# Every corner at the current design
puts "headroom at the current design"
foreach corner $corners {
    set result($corner) [hand::headroom $corner]
    set line {}
    dict for {name margin} [dict get $result($corner) margins] {
        lappend line [format {%s %.1f mV} $name [expr {1e3 * $margin}]]
    }
    puts "$corner: [join $line {, }]"

    test headroom-$corner-holds "every margin holds at $corner" -body {
        hand::headroom_verdict $result($corner)
    } -result ok
}

test headroom-ss-cold-low-total {the main source and its cascode share VDD - V(A) at ss_cold_low} -body {
    set point [hand::operating_point ss_cold_low]
    expr {abs([dict get $point main_vsd] + [dict get $point core_cascode_vsd] - (1.14 - [dict get $point va])) < 1e-9}
} -result 1

# Just past the limit, by lowering VDD
puts "lowest VDD of the core cascode at ss_cold_low"
set limit [hand::vdd_limit ss_cold_low core_cascode]
puts "core cascode holds down to VDD = $limit V"

test headroom-vdd-1mv-short {VDD 1 mV below the core cascode's limit makes it fail by about 1 mV} -body {
    set short [hand::headroom ss_cold_low {} [format %.6f [expr {$limit - 0.001}]]]
    set margin [dict get $short margins core_cascode]
    list [expr {"core_cascode" in [dict get $short fails]}] [expr {$margin < -0.0008 && $margin > -0.0012}]
} -result {1 1}

test headroom-vdd-1mv-spare {VDD 1 mV above the core cascode's limit leaves it holding} -body {
    set spare [hand::headroom ss_cold_low {} [format %.6f [expr {$limit + 0.001}]]]
    expr {"core_cascode" in [dict get $spare fails]}
} -result 0

test headroom-vdd-limit-unknown-item {an unknown headroom item is refused} -body {
    hand::vdd_limit tt nothing
} -returnCodes error -match glob -result {vdd_limit: no headroom item 'nothing', known are main_source, core_cascode, *}

test headroom-switch-minimum-length {transmission gates of minimum length lose their drive at the trim taps at ss_cold_low} -body {
    set short [hand::sized]
    dict set short switch_w 1e-6
    dict set short switch_l 0.13e-6
    set margins [dict get [hand::headroom ss_cold_low $short] margins]
    expr {[dict get $margins switch_tap] < 0}
} -result 1

# Failing items
test headroom-failures-one-order {the margin 1 mV short fails and the one 1 mV spare holds} -body {
    hand::headroom_failures {main_source 0.001 core_cascode -0.001}
} -result core_cascode

test headroom-failures-other-order {the same in the other order} -body {
    hand::headroom_failures {core_cascode -0.001 main_source 0.001}
} -result core_cascode

test headroom-failures-zero {a margin of exactly 0 holds} -body {
    hand::headroom_failures {main_source 0.0}
} -result {}

test headroom-failures-garbled {a margin that is not a number is refused} -body {
    hand::headroom_failures {main_source plenty}
} -returnCodes error -result {headroom_failures: margin main_source is not a number: 'plenty'}

test headroom-verdict-names {the verdict names each failing item and its shortfall} -body {
    hand::headroom_verdict {corner ss_cold_low margins {main_source 0.001 pair_tail -0.001 switch_tap -0.0128} fails {pair_tail switch_tap}}
} -returnCodes error -result {headroom at ss_cold_low fails: pair_tail short by 1.0 mV, switch_tap short by 12.8 mV}

# Worst corner
test headroom-lowest-one-order {the lower of two margins is picked} -body {
    hand::lowest {tt 0.24 ss_cold_low 0.10}
} -result {ss_cold_low 0.10}

test headroom-lowest-other-order {the lower of two margins is picked in the other order} -body {
    hand::lowest {ss_cold_low 0.10 tt 0.24}
} -result {ss_cold_low 0.10}

test headroom-worst-both-orders {the core cascode's worst corner does not depend on the order of the corners} -body {
    list [lindex [dict get [hand::headroom_worst {tt ss_cold_low}] core_cascode] 0] \
        [lindex [dict get [hand::headroom_worst {ss_cold_low tt}] core_cascode] 0]
} -result {ss_cold_low ss_cold_low}

test headroom-lowest-empty {an empty list is refused} -body {
    hand::lowest {}
} -returnCodes error -result {lowest: expected name and value pairs, not ''}

# Bad input
test headroom-unknown-corner {an unknown corner is refused} -body {
    hand::headroom nowhere
} -returnCodes error -result {corner: unknown corner 'nowhere', known are tt, ss_cold_low, ff_hot_low, fs_high}

test headroom-negative-resistance {a negative R2 is refused} -body {
    set bad [hand::sized]
    dict set bad r2 -139e3
    hand::headroom tt $bad
} -returnCodes error -result {operating_point: the design's r2 must be a positive number, not '-139e3'}

test headroom-negative-current {a negative branch current is refused} -body {
    set bad [hand::sized]
    dict set bad i_branch -7.5e-6
    hand::headroom tt $bad
} -returnCodes error -result {operating_point: the design's i_branch must be a positive number, not '-7.5e-6'}

test headroom-negative-vdd {a negative VDD is refused} -body {
    hand::headroom tt {} -1.14
} -returnCodes error -result {operating_point: VDD must be a positive number, not '-1.14'}

test headroom-switch-level {a signal level above VDD is refused} -body {
    hand::switch_drive tt 1.2 1.3 {w 1e-6 l 0.5e-6}
} -returnCodes error -result {switch_drive: the signal level must lie between 0 and VDD (1.2 V), not '1.3'}

cleanupTests
