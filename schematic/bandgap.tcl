#!/usr/bin/env tclsh
# Bandgap schematic writer

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval bandgap {
    variable taps 64
    variable tap_first 234
    variable bits 6
    variable groups 7
    variable slices 16

    # Primitive cells that the block instantiates, each from its own netlist
    variable cells {
        npn_array_14x182 rppd_string_bandgap rppd_string_filter pmos_mirror_bandgap pmos_mirror_2x40
        pmos_mirror_1x2x4 nmos_pair_40x10 nmos_pair_10x10 chopper_quad_input chopper_quad_output
        switch_row_tgate_8 switch_row_nmos_14 switch_row_inv_4 switch_row_pmos_leg switch_row_pmos_bias switch_row_nmos_20
        mim_array_2x2 mim_array_8x8
    }
}

proc bandgap::ports {} {
    variable groups
    variable bits
    set ports {VDD VSS VDD_START VREF VREF_RAW PG_AMP PG PHI1 PHI1_N PHI2 PHI2_N FAST}
    for {set k 1} {$k <= $groups} {incr k} {
        lappend ports TC_EN$k
    }
    for {set k 1} {$k <= $groups} {incr k} {
        lappend ports TC_EN_N$k
    }
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports TRIM$k
    }
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports TRIM_N$k
    }
    return $ports
}

# Binary tree of transmission gates from the R3 taps to VREF_RAW, as {from to select select_n}
proc bandgap::tree_gates {} {
    variable taps
    variable tap_first
    variable bits
    set nodes {}
    for {set k 0} {$k < $taps} {incr k} {
        lappend nodes R3_[expr {$tap_first + $k}]
    }
    set gates {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set next {}
        foreach {low high} $nodes {
            set joined [expr {$bit == $bits - 1 ? "VREF_RAW" : "T[expr {$bit + 1}]_[llength $next]"}]
            lappend gates [list $low $joined TRIM_N$bit TRIM$bit]
            lappend gates [list $high $joined TRIM$bit TRIM_N$bit]
            lappend next $joined
        }
        set nodes $next
    }
    return $gates
}

proc bandgap::netlist {} {
    variable groups
    variable slices
    variable taps
    variable tap_first
    set lines [list ".subckt bandgap [join [ports]]"]

    # Core: npn array, resistor string and the three cascoded sources
    lappend lines "" "* Core"
    set bases {}
    for {set k 1} {$k <= $groups} {incr k} {
        lappend bases BS$k
    }
    lappend lines "XQ A A C C [join $bases] VSS VSS npn_array_14x182"
    set string_taps {}
    for {set k 0} {$k < $taps} {incr k} {
        lappend string_taps R3_[expr {$tap_first + $k}]
    }
    lappend lines "XR C B VSS A VSS B VSS [join $string_taps] VSS rppd_string_bandgap"
    lappend lines "XS VDD SA A SB B SO [lindex $string_taps end] PC PG pmos_mirror_bandgap"

    # Bias: copies of the core current for the amplifier's tail, the cascode gate and the start-up sense
    lappend lines "" "* Bias"
    lappend lines "XBIAS VDD NT NB NC PG pmos_mirror_1x2x4"
    lappend lines "XBT VSS VSS NB TAIL NB NB nmos_pair_10x10"
    lappend lines "XBC VSS VSS NC PC NC NC nmos_pair_10x10"
    lappend lines "XBS VSS VSS NT SENSE_TAIL NT NT nmos_pair_10x10"
    lappend lines "XBP VDD VDD PC PC switch_row_pmos_bias"

    # Amplifier: input quad, pair, load and the output quad that picks the load's diode side
    lappend lines "" "* Amplifier"
    lappend lines "XCI P1 GA P1_N B VSS A VDD P2 GB P2_N chopper_quad_input"
    lappend lines "XP VSS TAIL XA XB GA GB nmos_pair_40x10"
    lappend lines "XL VDD XA XB LG pmos_mirror_2x40"
    lappend lines "XCO P1 LG P1_N XA VSS XB VDD P2 PG_AMP P2_N chopper_quad_output"
    for {set k 1} {$k <= 3} {incr k} {
        lappend lines "XCPG$k PG VDD mim_array_2x2"
    }

    # Phase buffers, each driving a line from its complement's pin
    lappend lines "" "* Phase buffers and FAST inverter"
    lappend lines "XPH VSS P1 P1_N P2 P2_N PHI1_N PHI1 PHI2_N PHI2 VDD switch_row_inv_4"
    lappend lines "XFI VSS FAST_N SPARE_OUT2 SPARE_OUT3 SPARE_OUT4 FAST VSS VSS VSS VDD switch_row_inv_4"

    # TC code: each group's base on node C when enabled, on VSS when not
    lappend lines "" "* TC code"
    set pairs {}
    set selects {}
    for {set k 1} {$k <= $groups} {incr k} {
        lappend pairs BS$k C
        lappend selects TC_EN$k
    }
    for {set k 1} {$k <= $groups} {incr k} {
        lappend pairs BS$k VSS
        lappend selects TC_EN_N$k
    }
    lappend lines "XTC VSS [join $pairs] [join $selects] switch_row_nmos_14"

    # Hang seven switches held off on node A as well. Seven off switches always sit across node C
    # and VSS whatever the code, and their leakage at 125 C (about 8 nA each at tt) acts like extra
    # Q2 current. The same leakage out of node A keeps Q1 and Q2 at their ratio.
    set pairs {}
    for {set k 1} {$k <= $groups} {incr k} {
        lappend pairs VSS A
    }
    for {set k 1} {$k <= $groups} {incr k} {
        lappend pairs VSS VSS
    }
    lappend lines "XTCA VSS [join $pairs] [lrepeat [expr {2 * $groups}] VSS] switch_row_nmos_14"

    # Magnitude trim tree, then the FAST bypass and one spare gate held open
    lappend lines "" "* Magnitude trim tree and FAST bypass"
    set gates [tree_gates]
    lappend gates {VREF_RAW VREF FAST FAST_N}
    lappend gates {VSS VSS VSS VDD}
    if {[llength $gates] != 8 * $slices} {
        error "bandgap: [llength $gates] gates do not fill $slices slices of 8"
    }
    for {set slice 0} {$slice < $slices} {incr slice} {
        set pairs {}
        set selects {}
        set selects_n {}
        foreach gate [lrange $gates [expr {8 * $slice}] [expr {8 * $slice + 7}]] {
            lassign $gate from to select select_n
            lappend pairs $from $to
            lappend selects $select
            lappend selects_n $select_n
        }
        lappend lines "XT$slice VSS [join $pairs] [join $selects] VDD [join $selects_n] switch_row_tgate_8"
    }

    # Output filter
    lappend lines "" "* Output filter"
    lappend lines "XRF VREF_RAW VREF VSS rppd_string_filter"
    lappend lines "XCF VREF VSS mim_array_8x8"

    # Start-up: the leg feeds node A and the amplifier's tail from VDD_START until Q2's current
    # shows across R1
    lappend lines "" "* Start-up"
    lappend lines "XSP VSS SENSE_TAIL SENSE_DIODE SENSE B C nmos_pair_40x10"
    lappend lines "XSL VDD VDD SENSE_DIODE SENSE SENSE_DIODE pmos_mirror_1x2x4"
    set chain {}
    set gates {}
    for {set k 1} {$k <= 20} {incr k} {
        lappend chain [expr {$k == 1 ? "VSS" : "PULL$k"}] [expr {$k == 20 ? "SENSE" : "PULL[expr {$k + 1}]"}]
        lappend gates VDD
    }
    lappend lines "XSD VSS [join $chain] [join $gates] switch_row_nmos_20"
    lappend lines "XLEG VDD_START VDD_START A VDD_START NB SENSE SENSE switch_row_pmos_leg"
    lappend lines ".ends bandgap"
    return $lines
}

proc bandgap::write {path} {
    variable cells
    set out [open $path w]
    puts $out "* bandgap"
    puts $out "* Generated by schematic/bandgap.tcl. Do not edit."
    foreach cell $cells {
        puts $out ".include $cell.spice"
    }
    puts $out ""
    puts $out [join [netlist] \n]
    close $out
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root schematic]}]
    bandgap::write [file join $folder bandgap.spice]
}
