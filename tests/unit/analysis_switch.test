# Switch on-resistance and off-state leakage from single-device runs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $root analysis analysis.tcl]
source [file join $root analysis spice.tcl]
source [file join $root analysis switch.tcl]

set design $hand::design

# On-resistance of a kind at a corner, printed as it is read
proc resistance {corner kind} {
    set value [hand::switch_resistance $corner $::design $kind]
    puts [format {%s switch at %s, %g V: %.4g kOhm} $kind $corner $hand::vref_target [expr {$value / 1e3}]]
    return $value
}

# Leakage into the core node, printed as it is read
proc leak {type w l temp} {
    set value [hand::leakage $type $w $l ff_hot_low 0.62 $temp]
    puts [format {%s %g um x %g um at ff, %g C: %.4g nA} $type [expr {$w * 1e6}] [expr {$l * 1e6}] $temp [expr {$value * 1e9}]]
    return $value
}

# On-resistance

# ff_hot_low sits above tt because at 125 C the loss of mobility outweighs the fast
# process. At ff, 27 C and 1.14 V the gate is at 5.4 kOhm, below tt's 5.7 kOhm.
foreach kind {tgate nmos} {
    test switch-order-$kind "the $kind switch is highest at ss_cold_low, then ff_hot_low, then tt, asked in both orders" {
        set forward {}
        foreach corner {ss_cold_low tt ff_hot_low} {
            dict set forward $corner [resistance $corner $kind]
        }
        set backward {}
        foreach corner {ff_hot_low tt ss_cold_low} {
            dict set backward $corner [resistance $corner $kind]
        }
        set orders {}
        foreach values [list $forward $backward] {
            lappend orders [expr {[dict get $values ss_cold_low] > [dict get $values ff_hot_low]
                && [dict get $values ff_hot_low] > [dict get $values tt]}]
        }
        lappend orders [expr {[dict get $forward tt] == [dict get $backward tt]}]
    } {1 1 1}
}

test switch-tgate-below-nmos {the transmission gate is below the nmos alone at every corner} {
    set below {}
    foreach corner [dict keys $hand::corners] {
        lappend below [expr {[resistance $corner tgate] < [resistance $corner nmos]}]
    }
    set below
} {1 1 1 1}

test switch-tgate-ss-cold-low {the gate at ss_cold_low lies between 8 and 16 kOhm} {
    set value [resistance ss_cold_low tgate]
    expr {$value > 8e3 && $value < 16e3}
} 1

# Solve the single-device bench for the switch's current at 1 mV, with the source
# at VREF above the bulk. Its VGS must land at VDD - VREF and its gds at 1 / Ron.
foreach corner {tt ss_cold_low} {
    test switch-nmos-hand-$corner "the nmos switch at $corner agrees with hand::mos within 10 mV of VGS and 10 % of gds" {
        set ron [resistance $corner nmos]
        set figures [hand::mos nmos [dict get $design switch_w] [dict get $design switch_l] \
            [expr {1e-3 / $ron}] 1e-3 $corner [expr {double($hand::vref_target)}]]
        set vgs [expr {[dict get [hand::corner $corner] vdd] - $hand::vref_target}]
        set product [expr {$ron * [dict get $figures gds]}]
        puts [format {nmos at %s: VGS %.4f V for %.4f V, Ron gds %.3f} $corner [dict get $figures vgs] $vgs $product]
        list [expr {abs([dict get $figures vgs] - $vgs) < 0.010}] [expr {abs($product - 1.0) < 0.1}]
    } {1 1}
}

# Leakage

test leakage-hot-above-room {the nmos leaks more at 125 C than at 27 C, both types} {
    list [expr {[leak nmos 1e-6 0.5e-6 125] > 10 * [leak nmos 1e-6 0.5e-6 27]}] \
        [expr {[leak pmos 1e-6 0.5e-6 125] > 10 * [leak pmos 1e-6 0.5e-6 27]}]
} {1 1}

test leakage-long-below-short {a 10 um long nmos leaks less than a 0.5 um one} {
    expr {[leak nmos 1e-6 10e-6 125] < [leak nmos 1e-6 0.5e-6 125]}
} 1

test leakage-stack-below-single {two nmos in series leak less than one} {
    expr {[hand::leakage nmos 1e-6 0.5e-6 ff_hot_low 0.62 {} 2] < [leak nmos 1e-6 0.5e-6 125]}
} 1

test leakage-default-temperature {the corner's temperature is the default} {
    expr {[hand::leakage nmos 1e-6 0.5e-6 ff_hot_low 0.62] == [leak nmos 1e-6 0.5e-6 125]}
} 1

# Refused inputs

test switch-bad-kind {an unknown switch kind is refused} -body {
    hand::switch_resistance tt $design cmos
} -returnCodes error -result {switch_resistance: unknown kind 'cmos', known are tgate, nmos, pmos}

test switch-unknown-corner {an unknown corner is refused} -body {
    hand::switch_resistance nocorner $design
} -returnCodes error -match glob -result {switch_resistance: unknown corner 'nocorner', known are *}

test switch-negative-width {a negative switch width is refused} -body {
    hand::switch_resistance tt [dict replace $design switch_w -1e-6]
} -returnCodes error -result {switch_resistance: switch_w must be a positive number, not '-1e-6'}

test switch-node-above-vdd {a node above VDD is refused} -body {
    hand::switch_resistance tt $design tgate 1.5
} -returnCodes error -result {switch_resistance: the node voltage 1.5 is above VDD 1.20 at tt}

test leakage-bad-type {an unknown device type is refused} -body {
    hand::leakage npn 1e-6 0.5e-6 ff_hot_low 0.62
} -returnCodes error -result {leakage: unknown device type 'npn', known are nmos, pmos}

test leakage-negative-width {a negative width is refused} -body {
    hand::leakage nmos -1e-6 0.5e-6 ff_hot_low 0.62
} -returnCodes error -result {leakage: W must be a positive number, not '-1e-6'}

test leakage-zero-length {a length of zero is refused} -body {
    hand::leakage nmos 1e-6 0 ff_hot_low 0.62
} -returnCodes error -result {leakage: L must be a positive number, not '0'}

test leakage-unknown-corner {an unknown corner is refused} -body {
    hand::leakage nmos 1e-6 0.5e-6 nokit 0.62
} -returnCodes error -match glob -result {leakage: unknown corner 'nokit', known are *}

test leakage-garbled-temperature {a temperature that is not a number is refused} -body {
    hand::leakage nmos 1e-6 0.5e-6 ff_hot_low 0.62 hot
} -returnCodes error -result {leakage: the temperature must be a number, not 'hot'}

test leakage-no-ngspice {a missing ngspice fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join [temporaryDirectory] no_tools]
    array unset ::auto_execs
} -body {
    hand::leakage nmos 1e-6 0.7e-6 ff_hot_low 0.62
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {spice_run: ngspice is not on the PATH}

cleanupTests
