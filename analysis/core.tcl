# Current-mode core: VBE, branch current, VREF, Tpeak and TC

namespace eval hand {
    # corners of the specification, as in the bandgap limits
    variable corners {
        tt          {process tt vdd 1.20 temp 27  res typ cap typ hbt typ}
        ss_cold_low {process ss vdd 1.14 temp -40 res wcs cap wcs hbt wcs}
        ff_hot_low  {process ff vdd 1.14 temp 125 res bcs cap bcs hbt bcs}
        fs_high     {process fs vdd 1.32 temp 27  res bcs cap bcs hbt wcs}
    }
    variable t_min -40.0
    variable t_max 125.0

    # VREF that the trim aims at, and the trim temperature of 27 C in K
    variable vref_target 0.600
    variable room_kelvin 300.15
}

# Names of the corners in the specification's order
proc hand::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# One corner's settings, or an error that names the caller
proc hand::corner {name {caller corner}} {
    variable corners
    if {![dict exists $corners $name]} {
        error "$caller: unknown corner '$name', known are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Thermal voltage at a temperature in C
proc hand::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($celsius + $kelvin) / $charge}]
}

# Root of a command prefix between two bounds by bisection, or an error naming the caller
proc hand::bisect {caller function low high {steps 50}} {
    set f_low [{*}$function $low]
    if {$f_low * [{*}$function $high] > 0} {
        error "$caller: no root between $low and $high"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set mid [expr {($low + $high) / 2.0}]
        set f_mid [{*}$function $mid]
        if {$f_mid * $f_low > 0} {
            set low $mid
            set f_low $f_mid
        } else {
            set high $mid
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Normalised base-emitter depletion charge of the VBIC model, below FC PE
proc hand::depletion_charge {vbe pe me} {
    return [expr {$pe * (1.0 - pow(1.0 - $vbe / $pe, 1.0 - $me)) / (1.0 - $me)}]
}

# VBE of one unit at a collector current, from the VBIC transport current and forward base charge
proc hand::vbe {current celsius {hbt typ}} {
    variable kelvin
    if {$current <= 0} {
        error "vbe: the collector current must be positive, not $current"
    }
    set p [npn_parameters $hbt]
    set tnom [dict get $p tnom]
    set ratio [expr {($celsius + $kelvin) / ($tnom + $kelvin)}]
    set vt [thermal_voltage $celsius]
    set nf [expr {[dict get $p nf] * (1.0 + [dict get $p tnf] * ($celsius - $tnom))}]
    # The saturation current's temperature law takes the nominal nf, as ngspice's VBIC does
    set is [expr {[dict get $p is] * pow(pow($ratio, [dict get $p xis]) * exp(-[dict get $p ea] * (1.0 - $ratio) / $vt), 1.0 / [dict get $p nf])}]

    # Solve VBE = nf VT ln(Ic q1 / IS) with q1 = 1 + qje / VER
    set v [expr {$nf * $vt * log($current / $is)}]
    for {set step 0} {$step < 50} {incr step} {
        set q1 [expr {1.0 + [depletion_charge [expr {min($v, 0.8 * [dict get $p pe])}] [dict get $p pe] [dict get $p me]] / [dict get $p ver]}]
        set next [expr {$nf * $vt * log($current * $q1 / $is)}]
        if {abs($next - $v) < 1e-9} {
            return $next
        }
        set v $next
    }
    error "vbe: no convergence at $current A and $celsius C"
}

# Resistance at a temperature and res corner of a resistor whose value at 27 C typical is given,
# built of the design's rppd segments, so that its heads keep their own TC
proc hand::resistance {nominal celsius {res typ} {design {}}} {
    if {![string is double -strict $nominal] || $nominal <= 0} {
        error "resistance: '$nominal' is not a positive resistance"
    }
    if {$design eq {}} {
        variable design
    }
    set key [list [dict get $design rppd_w] [dict get $design rppd_l] $celsius $res]
    variable segment_ratio
    if {![info exists segment_ratio] || ![dict exists $segment_ratio $key]} {
        dict set segment_ratio $key [expr {[dict get [segment $design $celsius $res] ohms] / [dict get [segment $design] ohms]}]
    }
    return [expr {$nominal * [dict get $segment_ratio $key]}]
}

# Q2 units switched on at a TC code, thermometer coded
proc hand::q2_units {design code} {
    set groups [dict get $design switched]
    if {![string is integer -strict $code] || $code < 0 || $code > [llength $groups]} {
        error "q2_units: TC code '$code' is outside 0 to [llength $groups]"
    }
    set fixed [expr {[dict get $design m] * [dict get $design n]}]
    foreach size $groups {
        incr fixed -$size
    }
    set units $fixed
    foreach size [lrange $groups 0 [expr {$code - 1}]] {
        incr units $size
    }
    return $units
}

# Solve the core at one temperature with an ideal amplifier: Ic R1 = VBE(Ic/M) - VBE(Ic/Q2)
proc hand::core {design celsius {corner tt} {code {}} {offset 0.0}} {
    set c [corner $corner]
    set hbt [dict get $c hbt]
    set res [dict get $c res]
    if {$code eq {}} {
        set code [dict get $design code_default]
    }
    set m [dict get $design m]
    set q2 [q2_units $design $code]
    set r1 [resistance [dict get $design r1] $celsius $res $design]
    set r2 [resistance [dict get $design r2] $celsius $res $design]
    set r3 [resistance [dict get $design r3] $celsius $res $design]

    # A PTAT error scales delta VBE. The offset is the amplifier's input offset V(B) - V(A), which adds
    # to R1's voltage and to R2B's current, and so moves Q1's current by offset / R2. Q1's area scales
    # its units, and a leak current into node A flows through Q1 alone.
    set scale 1.0
    if {[dict exists $design ptat_error]} {
        set scale [expr {1.0 + [dict get $design ptat_error]}]
    }
    set area 1.0
    if {[dict exists $design q1_area]} {
        set area [dict get $design q1_area]
    }
    set leak 0.0
    if {[dict exists $design leak_a]} {
        set leak [dict get $design leak_a]
    }
    set ic [expr {[thermal_voltage $celsius] * log(double($q2) / $m) / $r1}]
    for {set step 0} {$step < 100} {incr step} {
        set vbe1 [vbe [expr {($ic + $offset / $r2 + $leak) / ($m * $area)}] $celsius $hbt]
        set vbe2 [vbe [expr {$ic / $q2}] $celsius $hbt]
        set next [expr {(($vbe1 - $vbe2) * $scale + $offset) / $r1}]
        if {abs($next - $ic) < 1e-15} {
            break
        }
        set ic $next
    }
    set current [expr {($vbe1 + $offset) / $r2 + $ic}]
    return [dict create temp $celsius ic $ic vbe1 $vbe1 vbe2 $vbe2 dvbe [expr {$vbe1 - $vbe2}] \
        i $current vref [expr {[dict get $design k] * $current * $r3}] \
        vbg [expr {$current * $r2}] r1 $r1 r2 $r2 r3 $r3 q2 $q2]
}

# VREF over the temperature range, one point every step C
proc hand::vref_curve {design {corner tt} {code {}} {step 5.0} {offset 0.0}} {
    variable t_min
    variable t_max
    set points {}
    set count [expr {int(round(($t_max - $t_min) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$t_min + $index * ($t_max - $t_min) / $count}]
        lappend points $t [dict get [core $design $t $corner $code $offset] vref]
    }
    return $points
}

# TC by equation (2.1): (Vmax - Vmin) / (Vmean ... ) over the range, in ppm/C
proc hand::tc {design {corner tt} {code {}} {offset 0.0}} {
    set temps {}
    set values {}
    foreach {t v} [vref_curve $design $corner $code 5.0 $offset] {
        lappend temps $t
        lappend values $v
    }
    return [curve_tc $temps $values]
}

# TC by equation (2.1) of a sampled curve, in ppm/C
proc hand::curve_tc {temps values} {
    if {[llength $temps] != [llength $values] || [llength $values] < 2} {
        error "curve_tc: [llength $temps] temperatures and [llength $values] values do not make a curve"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    if {$span <= 0 || $mean <= 0} {
        error "curve_tc: the curve must rise in temperature and have a positive mean"
    }
    return [expr {1e6 * ($high - $low) / ($mean * $span)}]
}

# Temperature of a sampled curve's highest point, refined by a parabola through its neighbours
proc hand::curve_peak {temps values} {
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

# Tpeak found where dVREF/dT changes sign, refined by bisection
proc hand::tpeak_numeric {design {corner tt} {code {}}} {
    variable t_min
    variable t_max
    set slope [list apply {{design corner code t} {
        set h 0.5
        expr {[dict get [hand::core $design [expr {$t + $h}] $corner $code] vref] - [dict get [hand::core $design [expr {$t - $h}] $corner $code] vref]}
    }} $design $corner $code]
    set low [expr {$t_min - 60.0}]
    set high [expr {$t_max + 60.0}]
    if {[{*}$slope $low] * [{*}$slope $high] > 0} {
        error "tpeak_numeric: VREF has no peak between $low and $high C"
    }
    return [bisect tpeak_numeric $slope $low $high 40]
}

# Tpeak by equation (2.23) redone for this core. The thesis's form (EA - VBE1) / Tp = (k/q) ((R2/R1) ln N - (XTI - 1))
# gains, from the kit's VBIC model: nf(T) = nf a(T) with a = 1 + tnf dT, IS(T) on the nominal nf, the segment's TC in
# Q1's PTAT current, and the forward base charge q1 = 1 + qje/VER, which scales dVBE/dT by 1 / (1 - a beta)
# with beta = nf VT dln(q1)/dVBE and adds c = delta VBE - nf VT ln N to the PTAT term, whose slope is
# c/T + a (beta1 dVBE1/dT - beta2 dVBE2/dT). Tp is the root of
# (a' W + a ((W - EA)/T + X)) / (1 - a beta1) + (R2/R1) (nf (k/q) ln N (a + a' T) + slope of c) = 0,
# W = VBE1 / a, X = -(XIS - nf) k/q + nf VT (a'/a - TCR1)
proc hand::tpeak_closed {design {corner tt} {code {}}} {
    variable kelvin
    set c [corner $corner]
    set p [npn_parameters [dict get $c hbt]]
    if {$code eq {}} {
        set code [dict get $design code_default]
    }
    set ln_n [expr {log(double([q2_units $design $code]) / [dict get $design m])}]
    set ratio [expr {double([dict get $design r2]) / [dict get $design r1]}]
    set residual [list apply {{design corner code p ratio ln_n tp} {
        set kt [expr {$::hand::boltzmann / $::hand::charge}]
        set celsius [expr {$tp - $::hand::kelvin}]
        set vt [expr {$kt * $tp}]
        set tnf [dict get $p tnf]
        set nf [dict get $p nf]
        set a [expr {1.0 + $tnf * ($celsius - [dict get $p tnom])}]
        set point [hand::core $design $celsius $corner $code]
        set vbe1 [dict get $point vbe1]
        set w [expr {$vbe1 / $a}]
        set tcr [dict get [hand::segment $design $celsius [dict get [hand::corner $corner] res]] tc]
        set x [expr {-([dict get $p xis] - $nf) * $kt + $nf * $vt * ($tnf / $a - $tcr)}]
        set pe [dict get $p pe]
        set q1 [expr {1.0 + [hand::depletion_charge $vbe1 $pe [dict get $p me]] / [dict get $p ver]}]
        set beta [expr {$nf * $vt * pow(1.0 - $vbe1 / $pe, -[dict get $p me]) / ([dict get $p ver] * $q1)}]
        set extra [expr {[dict get $point dvbe] - $nf * $a * $vt * $ln_n}]
        set slope1 [expr {($tnf * $w + $a * (($w - [dict get $p ea]) / $tp + $x)) / (1.0 - $a * $beta)}]

        # Base charge of Q2 follows its own VBE, whose slope differs from Q1's by the PTAT slope
        set vbe2 [dict get $point vbe2]
        set q2 [expr {1.0 + [hand::depletion_charge $vbe2 $pe [dict get $p me]] / [dict get $p ver]}]
        set beta2 [expr {$nf * $vt * pow(1.0 - $vbe2 / $pe, -[dict get $p me]) / ([dict get $p ver] * $q2)}]
        set ptat [expr {$nf * $kt * $ln_n * ($a + $tnf * $tp) + $extra / $tp}]
        set ptat [expr {$ptat + $a * ($beta * $slope1 - $beta2 * ($slope1 - $ptat))}]
        expr {$slope1 + $ratio * $ptat}
    }} $design $corner $code $p $ratio $ln_n]

    # Bisect, because the plain fixed-point iteration diverges
    return [expr {[bisect tpeak_closed $residual 150.0 600.0] - $kelvin}]
}

# Slope of VREF at one temperature, in V/C
proc hand::vref_slope {design celsius {corner tt} {code {}}} {
    set h 0.5
    set up [dict get [core $design [expr {$celsius + $h}] $corner $code] vref]
    set down [dict get [core $design [expr {$celsius - $h}] $corner $code] vref]
    return [expr {($up - $down) / (2.0 * $h)}]
}

# Choose R1 for the branch current at 27 C, keeping R2/R1
proc hand::fit_r1 {design ratio} {
    set target [dict get $design i_branch]
    set r1 [expr {0.2 / $target}]
    for {set step 0} {$step < 60} {incr step} {
        dict set design r1 $r1
        dict set design r2 [expr {$ratio * $r1}]
        set current [dict get [core $design 27.0] i]
        set next [expr {$r1 * $current / $target}]
        if {abs($next - $r1) < 1e-6 * $r1} {
            return $next
        }
        set r1 $next
    }
    error "fit_r1: no convergence"
}

# Size R1, R2 and R3 for zero TC at a given temperature, the branch current and VREF at 27 C
proc hand::size_core {design {tzero 42.5} {vref {}}} {
    variable vref_target
    if {$vref eq {}} {
        set vref $vref_target
    }
    dict set design r3 1.0
    set slope [list apply {{design tzero ratio} {
        dict set design r1 [hand::fit_r1 $design $ratio]
        dict set design r2 [expr {$ratio * [dict get $design r1]}]
        hand::vref_slope $design $tzero
    }} $design $tzero]
    set ratio [bisect "size_core: zero TC at $tzero C, R2/R1" $slope 1.0 30.0]
    dict set design r1 [fit_r1 $design $ratio]
    dict set design r2 [expr {$ratio * [dict get $design r1]}]
    set current [dict get [core $design 27.0] i]
    dict set design r3 [expr {$vref / ([dict get $design k] * $current)}]
    return $design
}
