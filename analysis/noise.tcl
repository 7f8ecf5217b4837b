# Output noise at VREF, equation (2.31) redone for the current-mode core

namespace eval hand {
    variable noise_band {100.0 1e5}
    variable noise_points_per_decade 200
    variable noise_limit 60.0
}

# Small-signal conductances of the core and the gain of each kind of source to VREF_RAW
proc hand::core_weights {corner {design {}}} {
    set design [chosen_design $design]
    set point [operating_point $corner $design]
    set core [dict get $point core]
    set c [corner $corner]
    set temp [dict get $c temp]
    set hbt [dict get $c hbt]
    set ic [dict get $core ic]
    set m [dict get $design m]
    set q2 [dict get $core q2]
    set r1 [dict get $core r1]
    set r2 [dict get $core r2]
    set r3 [dict get $core r3]

    # Take each diode's conductance from the slope of VBE, 0.1 % either side
    set h [expr {1e-3 * $ic}]
    set gq1 [expr {2.0 * $h / ([vbe [expr {($ic + $h) / $m}] $temp $hbt] - [vbe [expr {($ic - $h) / $m}] $temp $hbt])}]
    set gq2 [expr {2.0 * $h / ([vbe [expr {($ic + $h) / $q2}] $temp $hbt] - [vbe [expr {($ic - $h) / $q2}] $temp $hbt])}]
    set ga [expr {$gq1 + 1.0 / $r2}]
    set gb1 [expr {1.0 / ($r1 + 1.0 / $gq2)}]
    set gb [expr {$gb1 + 1.0 / $r2}]
    if {$ga <= $gb} {
        error "core_weights: node A's conductance $ga S is not above node B's $gb S, so the loop has no stable point"
    }

    # With V(A) - V(B) = vn held by the loop, a current into A, into B or at the output reaches VREF_RAW as below
    set k [dict get $design k]
    return [dict create ga $ga gb $gb gb1 $gb1 gq1 $gq1 gq2 $gq2 r1 $r1 r2 $r2 r3 $r3 ic $ic temp $temp \
        node_a [expr {$k * $r3 * $gb / ($ga - $gb)}] \
        node_b [expr {$k * $r3 * $ga / ($ga - $gb)}] \
        output [expr {$r3}] \
        amplifier [expr {$k * $r3 * $ga * $gb / ($ga - $gb)}] \
        point $point]
}

# Noise sources referred to VREF_RAW, each as white and 1/f (at 1 Hz) density in V^2/Hz and its exponent
proc hand::noise_sources {{corner tt} {design {}}} {
    variable boltzmann
    variable charge
    variable kelvin
    set design [chosen_design $design]
    check_design noise_sources $design
    set weights [core_weights $corner $design]
    set amp [amplifier_point $corner $design]
    set point [dict get $weights point]
    set kt4 [expr {4.0 * $boltzmann * ([dict get $weights temp] + $kelvin)}]
    set wa [dict get $weights node_a]
    set wb [dict get $weights node_b]
    set wo [dict get $weights output]
    set wv [dict get $weights amplifier]
    set sources_weight [expr {$wa * $wa + $wb * $wb + [dict get $design k] * $wo * $wo}]
    set list {}

    # Main devices of the three sources
    set main [dict get $amp source]
    lappend list sources [list [expr {[dict get $main sid] * $sources_weight}] \
        [expr {[dict get $main sfl] * $sources_weight}] [dict get $main ef]]

    # Cascodes, whose drain noise is divided by the main device's output resistance
    set cascode [lindex [cascodes $corner $design $point] 0]
    set fraction [expr {[dict get $main gds] / ([dict get $main gds] + [dict get $cascode gm] + [dict get $cascode gmb])}]
    set weight [expr {$sources_weight * $fraction * $fraction}]
    lappend list cascodes [list [expr {[dict get $cascode sid] * $weight}] \
        [expr {[dict get $cascode sfl] * $weight}] [dict get $cascode ef]]

    # Input pair and load, two devices each, referred to the amplifier's input
    set pair [dict get $amp pair]
    set load [dict get $amp load]
    set ratio [expr {pow([dict get $load gm] / [dict get $pair gm], 2)}]
    lappend list pair [list [expr {2.0 * [dict get $pair svg_white] * $wv * $wv}] \
        [expr {2.0 * [dict get $pair svg_flicker] * $wv * $wv}] [dict get $pair ef]]
    lappend list load [list [expr {2.0 * $ratio * [dict get $load svg_white] * $wv * $wv}] \
        [expr {2.0 * $ratio * [dict get $load svg_flicker] * $wv * $wv}] [dict get $load ef]]

    # Resistors, R1 in series with Q2's branch
    set r1 [dict get $weights r1]
    set r2 [dict get $weights r2]
    set r3 [dict get $weights r3]
    set gb1 [dict get $weights gb1]
    lappend list r1 [list [expr {$kt4 * $r1 * pow($gb1 * $wb, 2)}] 0.0 1.0]
    lappend list r2a [list [expr {$kt4 / $r2 * $wa * $wa}] 0.0 1.0]
    lappend list r2b [list [expr {$kt4 / $r2 * $wb * $wb}] 0.0 1.0]
    lappend list r3 [list [expr {$kt4 * $r3}] 0.0 1.0]

    # Filter resistor, at the res corner
    set filter_r [resistance [dict get $design filter_r] [dict get $weights temp] [dict get [corner $corner] res] [filter_segment $design]]
    lappend list filter [list [expr {$kt4 * $filter_r}] 0.0 1.0]

    # Collector shot noise of Q1 at A and of Q2 at C, which R1 divides
    set ic [dict get $weights ic]
    set split [expr {1.0 / (1.0 + [dict get $weights gq2] * $r1)}]
    lappend list npn [list [expr {2.0 * $charge * $ic * ($wa * $wa + pow($wb * $split, 2))}] 0.0 1.0]

    # Filter pole, with R3's lower part in series with the filter resistor
    set pole [expr {1.0 / (2.0 * acos(-1) * ($filter_r + $r3) * [dict get $design filter_c])}]
    return [dict create sources $list pole $pole weights [dict remove $weights point]]
}

# Power transfer of the RC filter at one frequency
proc hand::filter_gain {frequency pole} {
    return [expr {1.0 / (1.0 + pow($frequency / $pole, 2))}]
}

# Integral of (white + flicker / f^ef) |H|^2 over a band, Simpson's rule in ln f
proc hand::band_power {white flicker ef pole low high} {
    variable noise_points_per_decade
    require_positive band_power "the band's lower edge" $low
    if {![string is double -strict $high] || $high <= $low} {
        error "band_power: the band's upper edge must be above $low Hz, not '$high'"
    }
    set count [expr {2 * int(ceil($noise_points_per_decade * log10($high / $low) / 2.0))}]
    set step [expr {log($high / $low) / $count}]
    set sum 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set f [expr {$low * exp($index * $step)}]
        set value [expr {($white + $flicker / pow($f, $ef)) * [filter_gain $f $pole] * $f}]
        set factor [expr {$index == 0 || $index == $count ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $factor * $value}]
    }
    return [expr {$sum * $step / 3.0}]
}

# Each contribution at VREF in uVrms over the band, chopper held, and their RSS total
proc hand::noise_sum {{corner tt} {design {}}} {
    variable noise_band
    lassign $noise_band low high
    set result [noise_sources $corner $design]
    set pole [dict get $result pole]
    set sum [dict create]
    set total 0.0
    dict for {name density} [dict get $result sources] {
        lassign $density white flicker ef
        set power [band_power $white $flicker $ef $pole $low $high]
        dict set sum $name [expr {1e6 * sqrt($power)}]
        set total [expr {$total + $power}]
    }
    dict set sum total [expr {1e6 * sqrt($total)}]
    return $sum
}

# Each contribution's density at VREF at one frequency in V/sqrt(Hz), and the total, for .noise
proc hand::noise_density {frequency {corner tt} {design {}}} {
    require_positive noise_density "the frequency" $frequency
    set result [noise_sources $corner $design]
    set gain [filter_gain $frequency [dict get $result pole]]
    set density [dict create]
    set total 0.0
    dict for {name source} [dict get $result sources] {
        lassign $source white flicker ef
        set power [expr {($white + $flicker / pow($frequency, $ef)) * $gain}]
        dict set density $name [expr {sqrt($power)}]
        set total [expr {$total + $power}]
    }
    dict set density total [expr {sqrt($total)}]
    return $density
}

# Refuse a total above the limit, in uVrms
proc hand::noise_check {total {limit {}}} {
    variable noise_limit
    if {$limit eq {}} {
        set limit $noise_limit
    }
    if {![string is double -strict $total] || $total < 0} {
        error "noise_check: the total must be a number of at least 0 uVrms, not '$total'"
    }
    if {$total > $limit} {
        error [format {noise_check: %.3f uVrms at VREF is above the limit of %g uVrms} $total $limit]
    }
    return ok
}
