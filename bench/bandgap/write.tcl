#!/usr/bin/env tclsh
# Bench writer for the bandgap

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root schematic bandgap.tcl]

namespace eval bench {
    # TC target from the hand analysis report, and the magnitude target
    variable vtc 0.6025
    variable vref_target 0.600

    # Default codes of an untrimmed part
    variable tc_default 4
    variable trim_default 32

    # Current injected at the load's XA node by the chopper bench
    variable injection 20e-9

    # Band around the target in which VREF must lie at every point of a DC solution, and the
    # largest difference of VREF and VREF_RAW there
    variable running_band 0.06
    variable filter_band 1e-3

    # Folder the decks go to
    variable folder $here

    # Power-up of the start-up bench: supply ramp, FAST held closed after the ramp for trim_sar's
    # FAST_CYCLES (906 at 8 MHz), the chopper period and the gap between the phases that
    # chopper_clock makes at 8 MHz (RATIO 32, one cycle), and the window after FAST opens
    variable ramp 10e-6
    variable fast_time 113.25e-6
    variable clock_period 4e-6
    variable phase_gap 125e-9
    variable after_fast 20e-6

    # Slow ramp, and a dip of the supply once the block runs with FAST open
    variable slow_ramp 1e-3
    variable dip_delay 30e-6
    variable dip_level 0.5
    variable dip_fall 1e-6
    variable dip_hold 20e-6
    variable dip_rise 10e-6
    variable dip_window 150e-6
}

# Supply, digital lines and the block. Every line that is high sits at VDD, so that it follows the
# supply as the block's own drivers do. Three control sources pick the phase and the codes, so that
# a DC sweep over them carries each point on from the last.
proc bench::harness {ac {solver klu} {clocked 0} {supply {}} {fast_end 0} {clock_start 0}} {
    variable tc_default
    variable trim_default
    set lines [list "* Supply, with the start-up pin and the loop joined as the level above joins them"]
    if {$clocked} {
        set points [lmap value $supply {if {[string is double $value]} {format %g $value} else {set value}}]
        lappend lines "Vdd vdd 0 dc \{vdd\} pwl([join $points])"
    } else {
        lappend lines "Vdd vdd 0 dc {vdd}[expr {$ac ? " ac 1" : ""}]"
    }
    lappend lines "Vstart vdd_start vdd 0" "Vloop pg_amp pg 0" ""
    lappend lines "* Controls: phase 1 or 2, TC code and magnitude code" \
        "Vphase phase 0 1" "Vtc tc 0 $tc_default" "Vtrim trim 0 $trim_default" ""
    if {$clocked} {
        variable clock_period
        variable phase_gap
        set half [expr {$clock_period / 2.0}]
        set width [format %g [expr {$half - $phase_gap - 2e-9}]]
        lappend lines "* Clock and FAST, which drive the lines once run is 1, after the DC reference" \
            "Vrun run 0 0" \
            "Vclock1 clock1 0 dc 0 pulse(0 1 [format %g $clock_start] 1n 1n $width [format %g $clock_period])" \
            "Vclock2 clock2 0 dc 0 pulse(0 1 [format %g [expr {$clock_start + $half}]] 1n 1n $width [format %g $clock_period])" \
            "Vfastctl fastctl 0 dc 0 pwl(0 1 [format %g $fast_end] 1 [format %g [expr {$fast_end + 1e-8}]] 0)" ""
        lappend lines "* Phase lines and FAST"
        set one {v(phase) < 1.5 ? 1 : 0}
        set two {v(phase) < 1.5 ? 0 : 1}
        lappend lines "Bp1 phi1 0 v = v(vdd) * (v(run) > 0.5 ? v(clock1) : ($one))" \
            "Bp1n phi1_n 0 v = v(vdd) * (v(run) > 0.5 ? 1 - v(clock1) : ($two))" \
            "Bp2 phi2 0 v = v(vdd) * (v(run) > 0.5 ? v(clock2) : ($two))" \
            "Bp2n phi2_n 0 v = v(vdd) * (v(run) > 0.5 ? 1 - v(clock2) : ($one))" \
            "Bfast fast 0 v = v(vdd) * (v(run) > 0.5 ? v(fastctl) : 0)" ""
    } else {
        lappend lines "* Phase lines and FAST, which stays open"
        lappend lines "Bp1 phi1 0 v = v(vdd) * (v(phase) < 1.5 ? 1 : 0)" "Bp1n phi1_n 0 v = v(vdd) * (v(phase) < 1.5 ? 0 : 1)"
        lappend lines "Bp2 phi2 0 v = v(vdd) * (v(phase) < 1.5 ? 0 : 1)" "Bp2n phi2_n 0 v = v(vdd) * (v(phase) < 1.5 ? 1 : 0)"
        lappend lines "Bfast fast 0 v = 0" ""
    }
    lappend lines "* Thermometer enables of the TC code"
    for {set k 1} {$k <= $bandgap::groups} {incr k} {
        lappend lines "Be$k tc_en$k 0 v = v(vdd) * (v(tc) > [expr {$k - 0.5}] ? 1 : 0)" \
            "Bn$k tc_en_n$k 0 v = v(vdd) * (v(tc) > [expr {$k - 0.5}] ? 0 : 1)"
    }
    lappend lines "" "* Bits of the magnitude code"
    for {set k 0} {$k < $bandgap::bits} {incr k} {
        set bit "(floor(v(trim) / [expr {1 << $k}] + 0.01) - 2 * floor(v(trim) / [expr {2 << $k}] + 0.01))"
        lappend lines "Bt$k trim$k 0 v = v(vdd) * $bit" "Bu$k trim_n$k 0 v = v(vdd) * (1 - $bit)"
    }
    set nets [lmap port [bandgap::ports] {expr {$port eq "VSS" ? "0" : [string tolower $port]}}]
    lappend lines "" "XDUT [join $nets] bandgap" ""
    lappend lines "* Start every operating point near the running state. From scratch the solver failed at" \
        "* ss_cold_low and fell back on a pseudo-transient whose filter had not settled (VREF 0.16 V)," \
        "* and with node A started at 0.65 V it did the same. These values converged at the four locked corners." \
        {*}[expr {$clocked ? {".param start_a = 0.72" ".nodeset v(xdut.a)=\{start_a\} v(xdut.c)=\{start_a-0.05\} v(xdut.ga)=\{start_a\} v(xdut.gb)=\{start_a\}" "+ v(pg)=\{vdd-0.45\} v(pg_amp)=\{vdd-0.45\}"} : {".nodeset v(xdut.a)=0.72 v(xdut.c)=0.67 v(xdut.ga)=0.72 v(xdut.gb)=0.72 v(pg)=\{vdd-0.45\} v(pg_amp)=\{vdd-0.45\}"}}] \
        "+ v(xdut.pc)=\{vdd-0.65\} v(xdut.nb)=0.5 v(xdut.nc)=0.5 v(xdut.nt)=0.55 v(xdut.tail)=0.35" \
        "+ v(xdut.xa)=\{vdd-0.45\} v(xdut.xb)=\{vdd-0.45\} v(xdut.lg)=\{vdd-0.45\}" \
        "+ v(xdut.sa)=\{vdd-0.2\} v(xdut.sb)=\{vdd-0.2\} v(xdut.so)=\{vdd-0.2\}" \
        "+ v(xdut.sense)=\{vdd-0.05\} v(xdut.sense_diode)=\{vdd-0.4\} v(vref)=0.6 v(vref_raw)=0.6 v(xdut.r3_297)=0.67" ""
    lappend lines "* KLU solves the string's segment chains in a fraction of the default solver's time, and a" \
        "* shunt of 1e12 ohm on every node keeps its matrix from turning singular. The shunts moved VREF" \
        "* by -71 uV (0.012 %) at tt." \
        "* ngspice runs no noise analysis under KLU, so the noise bench keeps the default solver." \
        ".options [expr {$solver eq "klu" ? "klu " : ""}]rshunt=1e12"
    return $lines
}

proc bench::generated {} {
    return "* Generated by bench/bandgap/write.tcl. Do not edit."
}

# Hold one phase of the chopper
proc bench::phase {phase} {
    return [list "alter vphase dc = $phase"]
}

proc bench::indent {lines} {
    return [lmap line $lines {string cat "  " $line}]
}

# The engine's TC rule, run on the vector table of VREF at the 8 codes, leaves its code in the
# vector code
proc bench::tc_rule {} {
    return [list "* Keep each TC bit from the MSB while VREF stays below VTC" \
        "foreach weight 4 2 1" "  let trial = code + \$weight" "  if table\[trial\] < vtc" \
        "    let code = trial" "  end" "end"]
}

# Stop the run unless every point of the last DC solution is the running state. A solver that
# gives up falls back on a pseudo-transient, which leaves the filter unsettled or the core in its
# state without current, and the figures of such a point would look real. An aborted analysis
# leaves no VREF, so the limits start at values that stop the run.
proc bench::running {label} {
    variable vref_target
    variable running_band
    variable filter_band
    return [list "let low = 0" "let high = 0" "let apart = 1" "let low = vecmin(v(vref))" "let high = vecmax(v(vref))" "let apart = vecmax(abs(v(vref) - v(vref_raw)))" \
        "if abs(low - $vref_target) > $running_band or abs(high - $vref_target) > $running_band or apart > $filter_band" \
        "  echo \"$label is not the running state: VREF from \$&low to \$&high V, VREF_RAW apart by up to \$&apart V\"" \
        "  quit 1" "end"]
}

# Two-step trim at 27 C by the engine's rule, then VREF over temperature
proc bench::temp {} {
    variable vtc
    variable vref_target
    variable trim_default
    set lines [list "Bandgap VREF over temperature after the two-step trim at 27 C" [generated] ""]
    lappend lines {*}[harness 0] ""
    lappend lines "* Targets of the trim engine" ".csparam vtc = $vtc" ".csparam target = $vref_target" ""
    lappend lines ".control" "set num_threads=1" ""
    lappend lines "* Make every vector that outlives an analysis before the first one"
    lappend lines "let table = vector(8)" "let code = 0" "let trial = 0" "let nearest = 0" "let best = 1" \
        "let magnitude = 0" "let chopped = 0" "let at_default = 0" "let index = 0" \
        "let vref27 = 0" "let idd = 0" "let low1 = 0" "let high1 = 0" "let low2 = 0" "let high2 = 0" "let both = 0" "let gap = 0"
    lappend lines ""

    lappend lines "* Take VREF at every TC code in each phase, at 27 C whatever the corner's temperature"
    lappend lines "alter vphase dc = 1" "dc vtc 0 7 1 temp 27 27 1" {*}[running "the TC table in phase 1"] "let both = v(vref)" \
        "alter vphase dc = 2" "dc vtc 0 7 1 temp 27 27 1" {*}[running "the TC table in phase 2"] "while index < 8" \
        "  let table\[index\] = (both\[index\] + v(vref)\[index\]) / 2" "  let index = index + 1" "end" ""

    lappend lines {*}[tc_rule] ""

    lappend lines "* Find the code nearest the zero-TC value, half a mean step below VTC"
    lappend lines "let centre = vtc - (table\[7\] - table\[0\]) / 14" "let index = 0" "while index < 8" \
        "  if abs(table\[index\] - centre) < best" "    let best = abs(table\[index\] - centre)" \
        "    let nearest = index" "  end" "  let index = index + 1" "end" \
        "let gap = abs(code - nearest)" ""

    lappend lines "* Keep each magnitude bit from the MSB while VREF stays below the target. The tree carries no" \
        "* DC current, so VREF at magnitude code m is VREF at code $trim_default times the tap's share of the" \
        "* string, (R3 first tap + m) / (R3 first tap + $trim_default) segments, and the rule runs on those values."
    lappend lines "let at_default = table\[code\]" "foreach weight 32 16 8 4 2 1" "  let trial = magnitude + \$weight" \
        "  let chopped = at_default * ($bandgap::tap_first + trial) / [expr {$bandgap::tap_first + $trim_default}]" \
        "  if chopped < target" "    let magnitude = trial" "  end" "end"
    lappend lines "let vref27 = at_default * ($bandgap::tap_first + magnitude) / [expr {$bandgap::tap_first + $trim_default}]" ""
    lappend lines "* Hold the trimmed TC code for the sweeps" "alter vtc dc = \$&code" ""

    lappend lines "* Sweep each half of the range from room temperature, where the solver starts best, in each phase." \
        "* TC in ppm/C does not depend on the magnitude code, so the sweep keeps code $trim_default."
    lappend lines "alter vphase dc = 1" "dc temp 25 -40 -5" {*}[running "the cold sweep in phase 1"] "let low1 = v(vref)" \
        "let idd = -i(vdd)\[0\]" "dc temp 25 125 12.5" {*}[running "the hot sweep in phase 1"] "let high1 = v(vref)"
    lappend lines "alter vphase dc = 2" "dc temp 25 -40 -5" {*}[running "the cold sweep in phase 2"] "let low2 = v(vref)" \
        "let idd = (idd - i(vdd)\[0\]) / 2" "dc temp 25 125 12.5" {*}[running "the hot sweep in phase 2"] "let high2 = v(vref)"
    lappend lines "let curve = vector(23)" "let index = 0" "while index < 14" \
        "  let curve\[index\] = (low1\[index\] + low2\[index\]) / 2" "  let index = index + 1" "end" \
        "let index = 0" "while index < 9" \
        "  let curve\[index + 14\] = (high1\[index\] + high2\[index\]) / 2" "  let index = index + 1" "end"
    lappend lines "let tc = 1e6 * (vecmax(curve) - vecmin(curve)) / (mean(curve) * 165)"
    lappend lines "let idd_ua = 1e6 * idd" ""
    lappend lines "echo \"tc_ppm = \$&tc\"" "echo \"vref_27 = \$&vref27\"" "echo \"tc_code = \$&code\"" \
        "echo \"tc_code_gap = \$&gap\"" "echo \"trim_code = \$&magnitude\"" "echo \"idd_25_ua = \$&idd_ua\""
    lappend lines ".endc" ".end"
    return $lines
}

# PSR in each held phase, the chopped figure at DC as their mean
proc bench::psr {} {
    set lines [list "Bandgap supply rejection at VREF in each held phase" [generated] ""]
    lappend lines {*}[harness 1] "" ".control" "set num_threads=1" ""
    lappend lines "* Make every vector that outlives an analysis before the first one"
    lappend lines "let first_dc = 0" "let first_hf = 0" "let last = 0" ""
    lappend lines "* Run each phase from 1 Hz, which stands for DC, to 1 MHz"
    lappend lines {*}[phase 1] "op" {*}[running "the operating point in phase 1"] "ac dec 10 1 1meg" "let last = length(frequency) - 1" \
        "let first_dc = real(v(vref)\[0\])" "let first_hf = mag(v(vref)\[last\])"
    lappend lines {*}[phase 2] "op" {*}[running "the operating point in phase 2"] "ac dec 10 1 1meg" \
        "let dc = 20 * log10(abs((first_dc + real(v(vref)\[0\])) / 2))" \
        "let hf1 = 20 * log10(first_hf)" "let hf2 = 20 * log10(mag(v(vref)\[last\]))" ""
    lappend lines "echo \"psr_dc_db = \$&dc\"" "echo \"psr_1mhz_db = \$&hf1\"" "echo \"psr_1mhz_db = \$&hf2\""
    lappend lines ".endc" ".end"
    return $lines
}

# Output noise with the chopper held in each phase in turn
proc bench::noise {} {
    set lines [list "Bandgap output noise from 100 Hz to 100 kHz, chopper held in each phase" [generated] ""]
    lappend lines {*}[harness 1 default] "" ".control" "set num_threads=1" ""
    foreach phase {1 2} {
        lappend lines "* Phase $phase" {*}[phase $phase] "op" {*}[running "the operating point in phase $phase"] \
            "noise v(vref) vdd dec 10 100 100k" \
            "let vn = 1e6 * onoise_total" "echo \"vn_uvrms = \$&vn\"" ""
    }
    lappend lines ".endc" ".end"
    return $lines
}

# A current into the load's XA node, which is the diode side in phase 1 and the output in phase 2
proc bench::chopper {} {
    variable injection
    set lines [list "Bandgap chopper split: VREF shift for a current injected at one load node" [generated] ""]
    lappend lines {*}[harness 0] "" "* Injection at the load node, off until the control turns it on" \
        "Iinject vdd xdut.xa dc 0" "" ".control" "set num_threads=1" ""
    lappend lines "* Make every vector that outlives an analysis before the first one"
    lappend lines "let plain = 0" "let shift1 = 0" ""
    foreach phase {1 2} {
        lappend lines "* Phase $phase without and with the injection" {*}[phase $phase] \
            "alter iinject dc = 0" op {*}[running "the operating point in phase $phase"] "let plain = v(vref)" "alter iinject dc = $injection" op \
            "let shift$phase = v(vref) - plain" ""
    }
    lappend lines "let ratio = shift2 / shift1" "let uv1 = 1e6 * shift1" "let uv2 = 1e6 * shift2"
    lappend lines "echo \"shift_phase1_uv = \$&uv1\"" "echo \"shift_phase2_uv = \$&uv2\"" \
        "echo \"split_ratio = \$&ratio\""
    lappend lines ".endc" ".end"
    return $lines
}

# Time for a node to settle within 1 % of the vector reference. The node must leave that band after
# the time search, and the time counts from the time from.
proc bench::settling {node search from figure} {
    set lines [list "* Find the last sample outside 1 % of the DC value from [format %g [expr {$search * 1e6}]] us on"]
    lappend lines "let wave = v($node)" "let times = time" "let count = length(times)" \
        "while index < count" "  if times\[index\] >= [format %g $search]" \
        "    if first < 0" "      let first = index" "    end" \
        "    if abs(wave\[index\] - reference) > 0.01 * reference" "      let last = index" "    end" "  end" \
        "  let index = index + 1" "end"
    lappend lines "if last < first" \
        "  echo \"[string toupper $node] never left 1 % of its DC value, so the supply did not reach the block\"" \
        "else" "  if last < count - 1" "    let settled = 1e6 * max(0, times\[last + 1\] - [format %g $from])" \
        "    echo \"$figure = \$&settled\"" "    let entry = 1e6 * times\[last + 1\]" \
        "    echo \"entry_us = \$&entry\"" "  else" \
        "    echo \"[string toupper $node] is not within 1 % of its DC value at the end of the window\"" "  end" "end"
    return $lines
}

# Power-up with the chopper running and FAST closed at first, judged against the DC value of VREF
# in the held phases of the same sample. The supply is a list of time and voltage pairs. The node
# must leave 1 % of that value after the time search, and its settling time counts from the time from.
proc bench::powerup {title supply fast_end search from window node figure {clock_start 0}} {
    set lines [list $title [generated] ""]
    lappend lines {*}[harness 0 klu 1 $supply $fast_end $clock_start] ""
    lappend lines "* Keep only what the control reads, because a long window of every node takes gigabytes" \
        ".save v(vref) v(vref_raw) i(vstart)" "" ".control" "set num_threads=1" ""
    lappend lines "* Make every vector that outlives an analysis before the first one"
    lappend lines "let reference = 0" "let mismatch = 0" "let last = -1" "let index = 0" "let first = -1" ""
    lappend lines "* Take the DC value of VREF as the mean of the held phases. A true DC solution has VREF equal" \
        "* to VREF_RAW, because the filter carries no current, and near its target. When the solver gives up" \
        "* and falls back on a pseudo-transient, the filter is left unsettled or the core carries no current," \
        "* so start node A elsewhere and solve again."
    variable vref_target
    variable running_band
    set away [list "if abs(v(vref) - $vref_target) > $running_band" "  let mismatch = 1" "end"]
    set solve [list "alter vphase dc = 1" "op" "let reference = v(vref) / 2" "let mismatch = abs(v(vref) - v(vref_raw))" \
        {*}$away "alter vphase dc = 2" "op" "let reference = reference + v(vref) / 2" \
        "let mismatch = max(mismatch, abs(v(vref) - v(vref_raw)))" {*}$away]
    lappend lines {*}$solve
    foreach start {0.76 0.65} {
        lappend lines "if mismatch > 1e-3" "  alterparam start_a = $start" "  reset" {*}[indent $solve] "end"
    }
    lappend lines "if mismatch > 1e-3" "  echo \"the DC reference did not converge\"" "  quit 1" "end" ""
    lappend lines "* Ramp the supply with the clock running. Under uic ngspice starts every node at its nodeset," \
        "* near the running state, so this run does not start the core from zero current."
    lappend lines "alter vrun dc = 1" "tran 50n [format %g $window] uic"
    if {$figure eq "t99_us"} {
        set tail [format %g [expr {$window - 10e-6}]]
        lappend lines "meas tran leg avg i(vstart) from=$tail to=[format %g $window]"
    }
    lappend lines ""
    if {$figure eq "t99_us"} {
        lappend lines "let leg_na = 1e9 * abs(leg)" "echo \"leg_na = \$&leg_na\""
    }
    lappend lines "echo \"vref_dc = \$&reference\"" ""
    lappend lines {*}[settling $node $search $from $figure]
    lappend lines ".endc" ".end"
    return $lines
}

# Power-up on the 10 us ramp, judged from the start of the ramp
proc bench::startup {} {
    variable ramp
    variable fast_time
    variable after_fast
    return [powerup "Bandgap start-up on a supply ramp, chopper running" [list 0 0 $ramp "{vdd}"] \
        [expr {$ramp + $fast_time}] 0 0 [expr {$ramp + $fast_time + $after_fast}] vref t99_us]
}

# Power-up on a slow ramp, judged from the end of the ramp. The level above's power-on reset holds the
# digital part in reset until the ramp ends, and in reset chopper_clock holds both phases low and
# trim_sar holds FAST closed.
proc bench::startup_slow {} {
    variable slow_ramp
    variable fast_time
    variable after_fast
    return [powerup "Bandgap start-up on a slow supply ramp, chopper started at its end" [list 0 0 $slow_ramp "{vdd}"] \
        [expr {$slow_ramp + $fast_time}] 0 $slow_ramp [expr {$slow_ramp + $fast_time + $after_fast}] vref t99_after_ramp_us $slow_ramp]
}

# A dip of the supply once the block runs. FAST stays open, as it does when the dip is too short for
# the power-on reset of the level above, so the filter holds VREF through the dip and the core's own
# restart shows at VREF_RAW.
proc bench::startup_dip {} {
    variable ramp
    variable fast_time
    variable dip_delay
    variable dip_level
    variable dip_fall
    variable dip_hold
    variable dip_rise
    variable dip_window
    set dip_start [expr {$ramp + $fast_time + $dip_delay}]
    set low [expr {$dip_start + $dip_fall}]
    set back [expr {$low + $dip_hold + $dip_rise}]
    set supply [list 0 0 $ramp "{vdd}" $dip_start "{vdd}" $low $dip_level [expr {$low + $dip_hold}] $dip_level $back "{vdd}"]
    return [powerup "Bandgap restart after a supply dip, chopper running" $supply \
        [expr {$ramp + $fast_time}] $dip_start $back [expr {$back + $dip_window}] vref_raw t99_after_dip_us]
}

# Loop gain in one held phase from the two probes, with its unity crossing and phase margin
proc bench::loop_phase {phase} {
    set lines {}
    set sweep "from 1 Hz to 100 MHz in phase $phase"
    lappend lines "" "* Phase $phase, voltage probe then current probe" {*}[phase $phase] \
        "alter iprobe acmag = 0" "alter vloop acmag = 1" "ac dec 20 1 100meg" "let tv = -v(pg_amp) / v(pg)" \
        "alter vloop acmag = 0" "alter iprobe acmag = 1" "ac dec 20 1 100meg" \
        "let ti = -i(vloop) / (1 + i(vloop))" "let loopgain = (tv * ti - 1) / (tv + ti + 2)" \
        "let level = db(loopgain)" "let angle = 180 * cph(loopgain) / pi" "let gain = level\[0\]" \
        {echo "gain_db = $&gain"} ""
    lappend lines "* Find the first fall of |T| through 1" \
        "let count = length(frequency)" "let index = 0" "let crossing = -1" "while index < count - 1" \
        "  if level\[index\] >= 0 and level\[index + 1\] < 0" "    let crossing = index" "    break" "  end" \
        "  let index = index + 1" "end" ""
    lappend lines "* Interpolate the crossing in log frequency, and take the phase there" \
        "if real(loopgain\[0\]) <= 0" "  echo \"the loop gain at 1 Hz has no positive real part in phase $phase, so no phase margin is given\"" \
        "else" "  if crossing < 0" "    echo \"no unity crossing of the loop gain $sweep, so no phase margin is given\"" "  else" \
        "    let share = level\[crossing\] / (level\[crossing\] - level\[crossing + 1\])" \
        "    let ugf = real(frequency\[crossing\] * (frequency\[crossing + 1\] / frequency\[crossing\]) ^ share) / 1000" \
        "    let margin = 180 + angle\[crossing\] + share * (angle\[crossing + 1\] - angle\[crossing\])" \
        {    echo "ugf_khz = $&ugf"} {    echo "pm_deg = $&margin"} "  end" "end"
    return $lines
}

# Loop gain at the break between PG_AMP and PG in each held phase, by double injection
proc bench::loop {} {
    set lines [list "Bandgap loop gain at the amplifier's output in each held phase" [generated] ""]
    lappend lines {*}[harness 0] "" "* Current probe into PG, open until the control turns it on" \
        "Iprobe 0 pg dc 0 ac 0" "" ".control" "set num_threads=1" ""
    lappend lines "* Make every vector that outlives an analysis before the first one" "let tv = 0" ""
    lappend lines "* Middlebrook's double injection (Measurement of loop gain in feedback systems) at the break that" \
        "* Vloop makes. Tv is -v(pg_amp) / v(pg) with Vloop driven, Ti is the current into PG_AMP over the" \
        "* current into PG with Iprobe driven, and T = (Tv Ti - 1) / (Tv + Ti + 2)." \
        "* T is positive at DC for negative feedback, and PM = 180 deg + phase of T where |T| falls through 1"
    foreach phase {1 2} {
        lappend lines "" {*}[phase $phase] "op" {*}[running "the operating point in phase $phase"] {*}[loop_phase $phase]
    }
    lappend lines ".endc" ".end"
    return $lines
}

proc bench::write {name} {
    variable folder
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts $out [join [$name] \n]
    close $out
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name [expr {[llength $argv] ? $argv : {temp psr noise chopper startup startup_slow startup_dip loop}}] {
        bench::write $name
    }
}
