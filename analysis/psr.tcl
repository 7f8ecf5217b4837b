# PSR at DC of the cascoded sources, with the loop's shift of PG

namespace eval hand {
    variable psr_limit -55.0
}

# Current gain and output conductance of a main source under its cascode, cascode gate tied to VDD
proc hand::cascoded_source {main cascode} {
    set gds [dict get $main gds]
    set gmc [expr {[dict get $cascode gm] + [dict get $cascode gmb]}]
    set gdsc [dict get $cascode gds]
    set total [expr {$gds + $gmc + $gdsc}]
    return [dict create gm [expr {[dict get $main gm] * ($gmc + $gdsc) / $total}] \
        gout [expr {$gds * $gdsc / $total}] gain [expr {($gmc + $gdsc) / $gdsc}]]
}

# Terms of VREF / VDD at DC at one corner
#
# The loop holds the core currents, so PG moves by VDD (1 + gout_core / gm_core). The output
# source receives that shift and keeps the rest of its own gout, which leaves
#   VREF / VDD = K R3 (gout_out - gout_core gm_out / gm_core) / (1 + K gout_out R3top)
# where each gout is that of a main device under its cascode. The OTA needs an input of
# (gout_core / gm_core) VDD / A0 to move PG off VDD, which reaches VREF through the core's gain.
# Taken as ideal: the cascode bias (exactly VDD-referred), matching between the sources and
# within the OTA, the npn and resistor core (no supply path) and the start-up leg.
proc hand::psr_detail {corner {design {}} {vdd {}}} {
    set design [chosen_design $design]
    set amp [amplifier_point $corner $design $vdd]
    set point [dict get $amp point]
    set i [dict get $point i]
    set main [dict get $amp source]
    lassign [cascodes $corner $design $point] core_cascode output_cascode
    set core_side [cascoded_source $main $core_cascode]
    set output_side [cascoded_source $main $output_cascode]

    # Sources
    set k [dict get $design k]
    set r3 [dict get $point core r3]
    set r3top [expr {[dict get $point vtop] / $i}]
    set shift [expr {[dict get $core_side gout] / [dict get $core_side gm]}]
    set sources [expr {$k * $r3 * ([dict get $output_side gout] - $shift * [dict get $output_side gm]) \
        / (1.0 + $k * [dict get $output_side gout] * $r3top)}]

    # Amplifier's finite gain
    set pair [dict get $amp pair]
    set gain [expr {[dict get $pair gm] / ([dict get $pair gds] + [dict get [dict get $amp load] gds])}]
    set weights [core_weights $corner $design]
    set amplifier [expr {[dict get $weights amplifier] * $shift / $gain}]

    # Figures for comparison: one gout at the output, and an output source without cascode
    set total [expr {abs($sources) + abs($amplifier)}]
    set bound [expr {$k * $r3 * max([dict get $output_side gout], [dict get $core_side gout]) + abs($amplifier)}]
    set alone [mos pmos [dict get $design source_w] [dict get $design source_l] $i \
        [positive_or_floor [expr {[dict get $point vdd] - [dict get $point vtop]}]] $corner]
    set plain [expr {$k * $r3 * [dict get $alone gds]}]
    return [dict create corner $corner vdd [dict get $point vdd] psr_db [expr {20.0 * log10($total)}] \
        sources $sources amplifier $amplifier pg_shift [expr {1.0 + $shift}] \
        gout_core [dict get $core_side gout] gout_output [dict get $output_side gout] \
        cascode_gain_core [dict get $core_side gain] cascode_gain_output [dict get $output_side gain] \
        amplifier_gain $gain bound_db [expr {20.0 * log10($bound)}] \
        uncascoded_db [expr {20.0 * log10($plain)}]]
}

# PSR at DC in dB at one corner
proc hand::psr_dc {corner {design {}}} {
    return [dict get [psr_detail $corner $design] psr_db]
}

# Corner with the highest (worst) PSR, and its value in dB
proc hand::psr_worst {{corners {}} {design {}}} {
    if {$corners eq {}} {
        set corners [corner_names]
    }
    set values {}
    foreach corner $corners {
        lappend values $corner [psr_dc $corner $design]
    }
    return [highest $values]
}

# Refuse a PSR above the limit, in dB
proc hand::psr_check {value {limit {}}} {
    variable psr_limit
    if {$limit eq {}} {
        set limit $psr_limit
    }
    if {![string is double -strict $value]} {
        error "psr_check: the PSR must be a number of dB, not '$value'"
    }
    if {$value > $limit} {
        error [format {psr_check: PSR of %.3f dB is above the limit of %g dB} $value $limit]
    }
    return ok
}
