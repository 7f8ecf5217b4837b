# Operating points and headroom of the sources, the amplifier and the switches

namespace eval hand {
    # Probe current and VDS at which a switch's threshold is read
    variable switch_probe {id 1e-7 vds 0.05}
}

# Design to use when none is given
proc hand::chosen_design {design} {
    if {$design eq {}} {
        return [sized]
    }
    return $design
}

# Refuse a design whose sizes or currents are not positive
proc hand::check_design {caller design} {
    foreach key {r1 r2 r3 i_branch i_tail filter_r filter_c source_w source_l cascode_w cascode_l
                 pair_w pair_l load_w load_l tail_w tail_l main_vsd switch_w switch_l} {
        if {![dict exists $design $key]} {
            error "$caller: the design has no $key"
        }
        set value [dict get $design $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$caller: the design's $key must be a positive number, not '$value'"
        }
    }
}

# Node voltages and currents of the core and the sources at one corner
proc hand::operating_point {corner {design {}} {vdd {}}} {
    set design [chosen_design $design]
    check_design operating_point $design
    set main_vsd [dict get $design main_vsd]
    set c [corner $corner]
    if {$vdd eq {}} {
        set vdd [dict get $c vdd]
    }
    require_positive operating_point VDD $vdd
    set core [core $design [dict get $c temp] $corner]

    # The string top sits above the highest magnitude tap
    set current [dict get $core i]
    set va [dict get $core vbe1]
    set vtop [expr {[dict get $design k] * $current * [dict get $core r3] * (1.0 + [lindex [trim_span $design] 1])}]
    return [dict create corner $corner vdd $vdd temp [dict get $c temp] i $current ic [dict get $core ic] \
        va $va vref [dict get $core vref] vtop $vtop main_vsd $main_vsd \
        core_cascode_vsd [expr {$vdd - $va - $main_vsd}] \
        output_cascode_vsd [expr {$vdd - $vtop - $main_vsd}] core $core]
}

# Amplifier devices at one corner: pair, load, tail and the gate voltage PG of the sources
proc hand::amplifier_point {corner {design {}} {vdd {}}} {
    set design [chosen_design $design]
    set point [operating_point $corner $design $vdd]
    set vdd [dict get $point vdd]
    set vcm [dict get $point va]
    set half [expr {[dict get $design i_tail] / 2.0}]
    set source [mos pmos [dict get $design source_w] [dict get $design source_l] [dict get $point i] \
        [dict get $point main_vsd] $corner]

    # Settle the diode-connected load at VSD = VSG
    set vsd 0.5
    foreach pass {1 2} {
        set load [mos pmos [dict get $design load_w] [dict get $design load_l] $half $vsd $corner]
        set vsd [format %.3f [dict get $load vgs]]
    }

    # Settle the pair's source, whose bulk is at ground
    set vsb [format %.3f [expr {max(0.0, $vcm - 0.3)}]]
    foreach pass {1 2 3} {
        set vds [format %.3f [expr {max(0.05, $vdd - $vsd - $vsb)}]]
        set pair [mos nmos [dict get $design pair_w] [dict get $design pair_l] $half $vds $corner $vsb]
        set vsb [format %.3f [expr {max(0.0, $vcm - [dict get $pair vgs])}]]
    }
    set tail [mos nmos [dict get $design tail_w] [dict get $design tail_l] [dict get $design i_tail] \
        [expr {max(0.05, $vsb)}] $corner]
    return [dict create point $point vcm $vcm tail_node $vsb pg [expr {$vdd - [dict get $source vgs]}] \
        diode_node [expr {$vdd - [dict get $load vgs]}] source $source load $load pair $pair tail $tail]
}

# Switch size of a design, or the default
proc hand::switch_of {design} {
    return [dict create w [dict get $design switch_w] l [dict get $design switch_l]]
}

# Gate drive of a transmission gate passing a signal level: the better device's VGS - VTH
proc hand::switch_drive {corner vdd level size} {
    variable switch_probe
    if {![string is double -strict $level] || $level <= 0 || $level >= $vdd} {
        error "switch_drive: the signal level must lie between 0 and VDD ($vdd V), not '$level'"
    }
    set w [dict get $size w]
    set l [dict get $size l]
    set id [dict get $switch_probe id]
    set vds [dict get $switch_probe vds]
    set n [mos nmos $w $l $id $vds $corner [format %.3f $level]]
    set p [mos pmos $w $l $id $vds $corner [format %.3f [expr {$vdd - $level}]]]
    set n_drive [expr {$vdd - $level - [dict get $n vth]}]
    set p_drive [expr {$level - [dict get $p vth]}]
    return [dict create nmos $n_drive pmos $p_drive drive [expr {max($n_drive, $p_drive)}]]
}

# Figures of the core and output cascodes at their operating point, each above a main device
proc hand::cascodes {corner design point} {
    set result {}
    foreach side {core_cascode_vsd output_cascode_vsd} {
        lappend result [mos pmos [dict get $design cascode_w] [dict get $design cascode_l] [dict get $point i] \
            [positive_or_floor [dict get $point $side]] $corner [dict get $point main_vsd]]
    }
    return $result
}

# Margins in V at one corner, each positive when it holds, and the names of those that fail
proc hand::headroom {corner {design {}} {vdd {}}} {
    set design [chosen_design $design]
    set amp [amplifier_point $corner $design $vdd]
    set point [dict get $amp point]
    set vdd [dict get $point vdd]
    set i [dict get $point i]
    set main_vsd [dict get $point main_vsd]
    set source [dict get $amp source]
    set pair [dict get $amp pair]

    # Sources and their cascodes against VDSsat
    lassign [cascodes $corner $design $point] core_cascode output_cascode
    set margins [dict create]
    dict set margins main_source [expr {$main_vsd - [dict get $source vdsat]}]
    dict set margins core_cascode [expr {[dict get $point core_cascode_vsd] - [dict get $core_cascode vdsat]}]
    dict set margins output_cascode [expr {[dict get $point output_cascode_vsd] - [dict get $output_cascode vdsat]}]

    # Common-mode range of the NMOS pair: tail below, both drains above
    set source_node [expr {[dict get $amp vcm] - [dict get $pair vgs]}]
    dict set margins pair_tail [expr {$source_node - [dict get [dict get $amp tail] vdsat]}]
    dict set margins pair_diode_side [expr {[dict get $amp diode_node] - $source_node - [dict get $pair vdsat]}]
    dict set margins pair_output_side [expr {[dict get $amp pg] - $source_node - [dict get $pair vdsat]}]
    dict set margins load_output [expr {$vdd - [dict get $amp pg] - [dict get [dict get $amp load] vdsat]}]

    # Transmission gates at the pair's inputs, at the load and along the trim tree
    set size [switch_of $design]
    dict set margins switch_input [dict get [switch_drive $corner $vdd [dict get $amp vcm] $size] drive]
    dict set margins switch_load [dict get [switch_drive $corner $vdd [dict get $amp diode_node] $size] drive]
    dict set margins switch_pg [dict get [switch_drive $corner $vdd [dict get $amp pg] $size] drive]
    set vref [dict get $point vref]
    set span [lindex [trim_span $design] 0]
    set tap {}
    foreach level [list [expr {$vref * (1.0 - $span)}] $vref [expr {$vref * (1.0 + $span)}]] {
        lappend tap [dict get [switch_drive $corner $vdd $level $size] drive]
    }
    dict set margins switch_tap [tcl::mathfunc::min {*}$tap]
    return [dict create corner $corner vdd $vdd margins $margins fails [headroom_failures $margins]]
}

# VDD at which one item's margin reaches zero at a corner, by the secant method
proc hand::vdd_limit {corner item {design {}}} {
    set vdd [dict get [corner $corner] vdd]
    set margins [dict get [headroom $corner $design] margins]
    if {![dict exists $margins $item]} {
        error "vdd_limit: no headroom item '$item', known are [join [dict keys $margins] {, }]"
    }
    set margin [dict get $margins $item]
    set next [expr {$vdd - $margin}]
    for {set step 0} {$step < 10} {incr step} {
        set next_margin [dict get [headroom $corner $design [format %.6f $next]] margins $item]
        if {abs($next_margin) < 1e-5} {
            return [format %.6f $next]
        }
        if {$next_margin == $margin} {
            error "vdd_limit: the margin of $item does not move with VDD at $corner"
        }
        set slope [expr {($next_margin - $margin) / ($next - $vdd)}]
        set vdd $next
        set margin $next_margin
        set next [expr {$vdd - $margin / $slope}]
    }
    error "vdd_limit: no convergence for $item at $corner"
}

# A VSD that is not positive is run at 1 mV, so that its margin still comes out negative
proc hand::positive_or_floor {vsd} {
    return [expr {max(0.001, $vsd)}]
}

# Names of the margins below zero
proc hand::headroom_failures {margins} {
    set fails {}
    dict for {name margin} $margins {
        if {![string is double -strict $margin]} {
            error "headroom_failures: margin $name is not a number: '$margin'"
        }
        if {$margin < 0} {
            lappend fails $name
        }
    }
    return $fails
}

# Raise an error that names every failing margin
proc hand::headroom_verdict {result} {
    set fails [dict get $result fails]
    if {[llength $fails]} {
        set parts {}
        foreach name $fails {
            lappend parts [format {%s short by %.1f mV} $name [expr {-1e3 * [dict get $result margins $name]}]]
        }
        error "headroom at [dict get $result corner] fails: [join $parts {, }]"
    }
    return ok
}

# Pick the lowest of named values, in V or dB; ties keep the first
proc hand::lowest {values} {
    if {![llength $values] || [llength $values] % 2} {
        error "lowest: expected name and value pairs, not '$values'"
    }
    set best {}
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "lowest: value of $name is not a number: '$value'"
        }
        if {$best eq {} || $value < $low} {
            set best $name
            set low $value
        }
    }
    return [list $best $low]
}

# Pick the highest of named values
proc hand::highest {values} {
    set negated {}
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "highest: value of $name is not a number: '$value'"
        }
        lappend negated $name [expr {-$value}]
    }
    lassign [lowest $negated] name value
    return [list $name [expr {-$value}]]
}

# Worst margin of each item over the corners, with the corner where it falls
proc hand::headroom_worst {{corners {}} {design {}}} {
    if {$corners eq {}} {
        set corners [corner_names]
    }
    set worst [dict create]
    set by_item [dict create]
    foreach corner $corners {
        dict for {name margin} [dict get [headroom $corner $design] margins] {
            dict lappend by_item $name $corner $margin
        }
    }
    dict for {name values} $by_item {
        dict set worst $name [lowest $values]
    }
    return $worst
}
