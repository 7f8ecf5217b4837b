# TC trim and magnitude trim

# VREF at 27 C for one corner, code and PTAT error
proc hand::vref_27 {design corner {code {}} {ptat_error 0.0}} {
    dict set design ptat_error $ptat_error
    return [dict get [core $design 27.0 $corner $code] vref]
}

# Share of VREF that is PTAT at 27 C, (I R2 - VBE1) / (I R2)
proc hand::ptat_share {design {corner tt}} {
    set point [core $design 27.0 $corner]
    return [expr {1.0 - [dict get $point vbe1] / [dict get $point vbg]}]
}

# PTAT term of each TC code relative to the default code
proc hand::code_table {design} {
    set m [dict get $design m]
    set default [dict get $design code_default]
    set reference [expr {log(double([q2_units $design $default]) / $m)}]
    set rows {}
    set codes [expr {[llength [dict get $design switched]] + 1}]
    for {set code 0} {$code < $codes} {incr code} {
        set q2 [q2_units $design $code]
        lappend rows [list $code $q2 [expr {log(double($q2) / $m) / $reference - 1.0}]]
    }
    return $rows
}

# Sigma of the PTAT term from npn unit mismatch, as a fraction
proc hand::ptat_sigma_mismatch {design {code {}}} {
    if {$code eq {}} {
        set code [dict get $design code_default]
    }
    set m [dict get $design m]
    set q2 [q2_units $design $code]
    return [expr {[npn_area_sigma] * sqrt(1.0 / $m + 1.0 / $q2) / log(double($q2) / $m)}]
}

# PTAT error that brings VREF at 27 C on a corner back to the typical value
proc hand::ptat_correction {design corner} {
    set default [dict get $design code_default]
    set target [vref_27 $design tt $default]
    set error [list apply {{design corner default target ptat} {
        expr {[hand::vref_27 $design $corner $default $ptat] - $target}
    }} $design $corner $default $target]
    return [bisect ptat_correction $error -0.3 0.3]
}

# Continuous code that gives a PTAT factor, by interpolation in the code table
proc hand::code_for {design ptat} {
    set table [code_table $design]
    set first [lindex $table 0]
    set last [lindex $table end]
    if {$ptat < [lindex $first 2]} {
        return [expr {[lindex $first 0] - ([lindex $first 2] - $ptat) / ([lindex $table 1 2] - [lindex $first 2])}]
    }
    foreach row [lrange $table 0 end-1] next [lrange $table 1 end] {
        if {$ptat <= [lindex $next 2]} {
            return [expr {[lindex $row 0] + ($ptat - [lindex $row 2]) / ([lindex $next 2] - [lindex $row 2])}]
        }
    }
    set before [lindex $table end-1]
    return [expr {[lindex $last 0] + ($ptat - [lindex $last 2]) / ([lindex $last 2] - [lindex $before 2])}]
}

# Relative standard deviation of the output source against the mean of the core sources,
# all of it or only the threshold part
proc hand::k_sigma {design gm_id {part all}} {
    set p [mos_mismatch pmos]
    set area [expr {[dict get $design source_w] * [dict get $design source_l] * 1e12}]
    set vt [expr {[dict get $p avt] / sqrt($area)}]
    set beta [expr {[dict get $p abeta] / sqrt($area)}]
    switch -- $part {
        all {return [expr {sqrt(1.5) * hypot($gm_id * $vt, $beta)}]}
        threshold {return [expr {sqrt(1.5) * $gm_id * $vt}]}
    }
    error "k_sigma: unknown part '$part'"
}

# TC in ppm/C of a current error that drifts over the range by the given fraction of itself,
# by default as 1/T from 27 C, as gm/ID does in weak inversion
proc hand::tc_from_drift {error {change {}}} {
    variable kelvin
    variable t_min
    variable t_max
    variable room_kelvin
    if {$change eq {}} {
        set t0 $room_kelvin
        set change [expr {$t0 / ($t_min + $kelvin) - $t0 / ($t_max + $kelvin)}]
    }
    return [expr {1e6 * abs($error * $change) / ($t_max - $t_min)}]
}

# One rppd segment as drawn: body and heads, each with its own TC, at a temperature and res
# corner, and the relative sigma of its value from the kit's mismatch terms for rsh, w and l
proc hand::segment {design {celsius 27.0} {res typ}} {
    set w [dict get $design rppd_w]
    set l [dict get $design rppd_l]
    if {$w <= 0 || $l <= 0} {
        error "segment: the rppd segment must have a positive size, not $w x $l"
    }
    set p [rppd_parameters $res]
    set dt [expr {$celsius - 27.0}]
    set body_27 [expr {[dict get $p rsh] * $l / ($w + [dict get $p xw])}]
    set heads_27 [expr {2.0 * [dict get $p rzspec] / $w}]
    set body [expr {$body_27 * (1.0 + [dict get $p tc1] * $dt + [dict get $p tc2] * $dt * $dt)}]
    set heads [expr {$heads_27 * (1.0 + [dict get $p tc1rc] * $dt)}]

    # Mismatch terms of the body, in um as the model takes them
    set l_um [expr {$l * 1e6}]
    set w_um [expr {$w * 1e6}]
    set sheet [expr {[dict get $p smm_rsh] / sqrt($l_um * $w_um)}]
    set length [expr {[dict get $p smm_l] / sqrt($w_um) / $l_um}]
    set width [expr {[dict get $p smm_w] / sqrt($l_um) / ($w_um + [dict get $p xw] * 1e6)}]
    set sigma [expr {sqrt($sheet ** 2 + $length ** 2 + $width ** 2) * $body_27 / ($body_27 + $heads_27)}]

    set slope [expr {($body_27 * ([dict get $p tc1] + 2.0 * [dict get $p tc2] * $dt) + $heads_27 * [dict get $p tc1rc]) / ($body + $heads)}]
    return [dict create ohms [expr {$body + $heads}] body $body heads $heads sigma $sigma tc $slope]
}

# The design with the filter resistor's segment in place of the core's
proc hand::filter_segment {design} {
    dict set design rppd_w [dict get $design filter_w]
    dict set design rppd_l [dict get $design filter_l]
    return $design
}

# Relative standard deviation of R3 against R2 from the segments' mismatch
proc hand::ratio_sigma {design} {
    set unit [segment $design]
    set n2 [expr {[dict get $design r2] / [dict get $unit ohms]}]
    set n3 [expr {[dict get $design r3] / [dict get $unit ohms]}]
    return [expr {[dict get $unit sigma] * sqrt(1.0 / $n2 + 1.0 / $n3)}]
}

# A relative error of VREF that the TC trim takes for PTAT, as TC after trim in ppm/C
proc hand::tc_from_gain_error {design error} {
    variable room_kelvin
    return [expr {1e6 * abs($error) / $room_kelvin}]
}

# TC trim: spread, code coverage, step, VTC and TC left after trim. gm_range is the main source's
# gm/ID at -40 and 125 C, for the drift of K
proc hand::tc_trim {design gm_id {gm_range {}}} {
    variable room_kelvin
    set share [ptat_share $design]
    set table [code_table $design]
    set default [dict get $design code_default]
    set sigma [ptat_sigma_mismatch $design]

    # Corners seen as PTAT errors, with 3 sigma of mismatch either way
    set corners {}
    set lowest 1e9
    set highest -1e9
    foreach name [corner_names] {
        set correction [ptat_correction $design $name]
        set low [code_for $design [expr {$correction - 3.0 * $sigma}]]
        set high [code_for $design [expr {$correction + 3.0 * $sigma}]]
        lappend corners $name [dict create correction $correction code_low $low code_high $high]
        set lowest [expr {min($lowest, $low)}]
        set highest [expr {max($highest, $high)}]
    }

    # Steps of the code in PTAT and in ppm/C
    set steps {}
    foreach row [lrange $table 0 end-1] next [lrange $table 1 end] {
        lappend steps [expr {[lindex $next 2] - [lindex $row 2]}]
    }
    set largest [tcl::mathfunc::max {*}$steps]
    set step_ppm [expr {1e6 * $largest * $share / $room_kelvin}]

    # Target raised by half the step above the default code, so that the engine rounds to nearest
    set here [vref_27 $design tt $default]
    set above [vref_27 $design tt [expr {$default + 1}]]
    set vtc [expr {$here + ($above - $here) / 2.0}]

    # TC after trim
    set curvature 0.0
    foreach {name entry} $corners {
        set trimmed $design
        dict set trimmed ptat_error [dict get $entry correction]
        set curvature [expr {max($curvature, [tc $trimmed $name])}]
    }
    set quantisation [expr {$step_ppm / 2.0}]
    set k [k_sigma $design $gm_id]
    set ratio [ratio_sigma $design]
    set mismatch [tc_from_gain_error $design [expr {3.0 * hypot($k, $ratio)}]]

    # The threshold part of K drifts with gm/ID, in the same sense as the trim's error
    set change {}
    if {[llength $gm_range] == 2} {
        set change [expr {([lindex $gm_range 0] - [lindex $gm_range 1]) / $gm_id}]
    }
    set drift [tc_from_drift [expr {3.0 * [k_sigma $design $gm_id threshold]}] $change]

    return [dict create share $share sigma $sigma corners $corners code_low $lowest code_high $highest \
        covered [expr {$lowest >= -0.5 && $highest <= [llength $steps] + 0.5}] \
        step_pct [expr {100.0 * $largest}] step_ppm $step_ppm vtc $vtc \
        curvature $curvature quantisation $quantisation k_sigma $k ratio_sigma $ratio mismatch $mismatch drift $drift]
}

# Magnitude trim: span and LSB against the spread left after the TC trim
proc hand::magnitude_trim {design trim} {
    variable vref_target
    set unit [segment $design]
    set lsb [expr {[dict get $unit ohms] / [dict get $design r3]}]
    set codes [expr {1 << [dict get $design trim_bits]}]
    set half [expr {$codes / 2}]
    set down [expr {$half * $lsb}]
    set up [expr {($codes - 1 - $half) * $lsb}]

    # After the TC trim VREF is off by at most half a TC step, plus what the code could not reach
    set default [dict get $design code_default]
    set here [vref_27 $design tt $default]
    set step [expr {abs([vref_27 $design tt [expr {$default + 1}]] - $here) / $here}]
    set reach 0.0
    set last [llength [dict get $design switched]]
    foreach {name entry} [dict get $trim corners] {
        foreach edge {code_low code_high} {
            set code [dict get $entry $edge]
            set beyond [expr {max(0.0, -0.5 - $code, $code - $last - 0.5)}]
            set reach [expr {max($reach, $beyond * $step)}]
        }
    }
    set spread [expr {$step / 2.0 + $reach + abs($here - $vref_target) / $vref_target}]

    # Before any trim: corners at the default code, with 3 sigma of npn, K and R3/R2 mismatch
    set share [dict get $trim share]
    set random [expr {3.0 * sqrt(([dict get $trim sigma] * $share) ** 2 + [dict get $trim k_sigma] ** 2 + [dict get $trim ratio_sigma] ** 2)}]
    set low 0.0
    set high 0.0
    foreach name [corner_names] {
        set error [expr {[vref_27 $design $name $default] / $vref_target - 1.0}]
        set low [expr {min($low, $error - $random)}]
        set high [expr {max($high, $error + $random)}]
    }
    return [dict create lsb_pct [expr {100.0 * $lsb}] down_pct [expr {100.0 * $down}] up_pct [expr {100.0 * $up}] \
        spread_pct [expr {100.0 * $spread}] covered [expr {$spread <= min($down, $up)}] \
        untrimmed_low_pct [expr {100.0 * $low}] untrimmed_high_pct [expr {100.0 * $high}] \
        untrimmed_covered [expr {-$low <= $down && $high <= $up}]]
}

# Magnitude trim reach below and above code 32, as fractions of R3
proc hand::trim_span {design} {
    set lsb [expr {[dict get [segment $design] ohms] / [dict get $design r3]}]
    lassign [trim_codes $design] below above
    return [list [expr {$below * $lsb}] [expr {$above * $lsb}]]
}

# Magnitude codes below and above code 32: taps below the code-32 tap, and segments of the string above it
proc hand::trim_codes {design} {
    set half [expr {1 << ([dict get $design trim_bits] - 1)}]
    return [list $half [expr {$half - 1}]]
}

# TC code that the trim engine picks at 27 C: one bit a step from the MSB, kept while VREF stays below VTC
proc hand::sar_code {design corner vtc} {
    set bits [llength [dict get $design switched]]
    if {$bits != 7} {
        error "sar_code: the engine takes 3 bits, so 7 switched groups, not $bits"
    }
    set code 0
    foreach bit {4 2 1} {
        set trial [expr {$code | $bit}]
        if {[vref_27 $design $corner $trial] < $vtc} {
            set code $trial
        }
    }
    return $code
}

# The single-temperature trim run case by case: every corner with Q1 at each of the given areas,
# the code that the engine picks against VTC and the TC left after trim
proc hand::trim_cases {design vtc {areas {0.9 1.0 1.1}}} {
    variable corners
    set cases {}
    foreach corner [dict keys $corners] {
        foreach area $areas {
            set case $design
            dict set case q1_area $area
            set code [sar_code $case $corner $vtc]
            lappend cases [dict create corner $corner area $area code $code tc [tc $case $corner $code]]
        }
    }
    return $cases
}

# Case of the largest TC after trim
proc hand::worst_case {cases} {
    set worst {}
    foreach case $cases {
        if {$worst eq {} || [dict get $case tc] > [dict get $worst tc]} {
            set worst $case
        }
    }
    if {$worst eq {}} {
        error "worst_case: no cases"
    }
    return $worst
}

# VREF error at 125 C, ff_hot_low, from the start-up leg's off leakage into node A, as TC in ppm/C.
# The leak is nil at 27 C, so the trim cannot see it, and the chopper never does.
proc hand::leg_error {design} {
    variable t_min
    variable t_max
    set corner ff_hot_low
    set c [corner $corner]
    set clean [core $design $t_max $corner]
    set vds [expr {[dict get $c vdd] - [dict get $clean vbe1]}]
    set leak [leakage [dict get $design leg_type] [dict get $design leg_w] [dict get $design leg_l] $corner $vds $t_max]
    set leaky $design
    dict set leaky leak_a $leak
    set shift [expr {[dict get [core $leaky $t_max $corner] vref] - [dict get $clean vref]}]
    return [dict create leak $leak vds $vds shift $shift \
        tc [expr {1e6 * abs($shift) / ([dict get $clean vref] * ($t_max - $t_min))}]]
}

# Unchopped offset of the load mirror, 3 sigma at the amplifier's input, and its TC after trim.
# A load whose diode side alternates with the phase is chopped, so its share is nil.
proc hand::load_error {design load_ratio} {
    variable vref_target
    set p [mos_mismatch pmos]
    set area [expr {[dict get $design load_w] * [dict get $design load_l] * 1e12}]
    set offset [expr {3.0 * sqrt(2.0) * [dict get $p avt] / sqrt($area) * $load_ratio}]
    set gain [offset_gain $design]
    set tc [tc_from_gain_error $design [expr {$offset * $gain / $vref_target}]]
    set chopped [dict get $design load_chopped]
    return [dict create offset $offset gain $gain unchopped_tc $tc tc [expr {$chopped ? 0.0 : $tc}] chopped $chopped]
}

# VREF moved by one volt of amplifier offset, at 27 C tt
proc hand::offset_gain {design} {
    set step 1e-4
    set up [dict get [core $design 27.0 tt {} $step] vref]
    set down [dict get [core $design 27.0 tt {} -$step] vref]
    return [expr {($up - $down) / (2.0 * $step)}]
}

# TC after trim: the worst trim case by hand over Q1 areas 0.90 to 1.10 and, where given, by
# simulation, with K's mismatch and drift, the cascode's allocation, the load and the leg on top
proc hand::tc_budget {design trim load_ratio {simulated {}}} {
    set areas {}
    for {set index 0} {$index <= 20} {incr index} {
        lappend areas [expr {0.90 + 0.01 * $index}]
    }
    set hand_worst [worst_case [trim_cases $design [dict get $trim vtc] $areas]]
    set worst [dict get $hand_worst tc]
    set sim_worst {}
    if {[llength $simulated]} {
        set sim_worst [worst_case $simulated]
        set worst [expr {max($worst, [dict get $sim_worst tc])}]
    }
    set load [load_error $design $load_ratio]
    set leg [leg_error $design]
    set cascode 2.0
    set chopper [dict get [injection_limit $design] tc]
    set tree [tree_leak_error $design]
    set total [expr {$worst + [dict get $trim mismatch] + [dict get $trim drift] + $cascode + $chopper + [dict get $load tc] + [dict get $leg tc] + [dict get $tree tc]}]
    return [dict create hand_worst $hand_worst sim_worst $sim_worst worst $worst mismatch [dict get $trim mismatch] \
        drift [dict get $trim drift] cascode $cascode chopper $chopper load $load leg $leg tree $tree total $total]
}

# Charge injection mismatch of the input quad allowed by the TC budget's allocation. Each clock edge
# leaves the charge difference on nodes A and B, which drains through their resistance, so twice the
# chopper frequency times the charge times that resistance is a residual offset that is never
# chopped, and the trim turns it into TC like any other offset.
proc hand::injection_limit {design {tc 1.0}} {
    variable room_kelvin
    variable vref_target
    set point [core $design 27.0]
    set vt [thermal_voltage 27.0]
    set nf [dict get [npn_parameters typ] nf]
    set gm [expr {[dict get $point ic] / ($nf * $vt)}]
    set node [expr {1.0 / ($gm + 1.0 / [dict get $point r2])}]
    set offset [expr {$tc * 1e-6 * $room_kelvin * $vref_target / [offset_gain $design]}]
    set charge [expr {$offset / (2.0 * [dict get $design chopper_hz] * $node)}]
    return [dict create tc $tc node $node offset $offset charge $charge]
}

# VREF error at 125 C, ff_hot_low, from the junction leakage of the trim tree. Each of the tree's
# levels hangs three switch sides on the selected path (both sides of its closed gate and one of
# the open gate beside it), and their leakage flows out through the source resistance at VREF.
# The leakage of one side is the switch bench's figure (ioff_tgate_na at ff_hot_low, 0.0607 nA,
# from signoff sim signoff/primitives.toml switch on the extracted switch_row_tgate_8).
proc hand::tree_leak_error {design {side_leak 0.0607e-9}} {
    variable t_min
    variable t_max
    variable vref_target
    set sides [expr {3 * [dict get $design trim_bits]}]
    set switch [switch_resistance ff_hot_low $design tgate 0.600]
    set tap [resistance [dict get $design r3] $t_max bcs $design]
    set source [expr {$tap + ([dict get $design trim_bits] + 1) * $switch}]
    set shift [expr {$sides * $side_leak * $source}]
    return [dict create sides $sides source $source shift $shift \
        tc [expr {1e6 * $shift / ($vref_target * ($t_max - $t_min))}]]
}
