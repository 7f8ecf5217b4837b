#!/usr/bin/env tclsh
# Writer of the MOS checker's test cases

cd [file dirname [file normalize [info script]]]

# Header of a Magic extraction file, scale in nm per unit
proc header {scale models} {
    set lines [list "timestamp 0" "version 8.3" "tech ihp-sg13g2" "style ngspice()" "scale 1000 1 $scale" \
        "resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000"]
    foreach model $models {
        lappend lines "parameters $model l=l w=w a1=as p1=ps a2=ad p2=pd"
    }
    return $lines
}

# One MOS finger as Magic writes it, with the substrate first and the gate before drain and source
proc finger {model x y nets w l} {
    lassign $nets bulk gate drain source
    return "device msubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] l=$l w=$w \"$bulk\" \"$gate\" 52 0 \"$drain\" $w 13600,536 \"$source\" $w 13600,536"
}

# Lay out a row of fingers from its letters, one pitch apart, moving the fingers of one letter by shift
proc row {model nets letters x y pitch w l {moved {}} {shift 0}} {
    set lines {}
    foreach letter $letters {
        set at [expr {$letter eq $moved ? $x + $shift : $x}]
        lappend lines [finger $model $at $y [dict get $nets $letter] $w $l]
        incr x $pitch
    }
    return $lines
}

set writer tests/cases/mos/write_cases.tcl
source [file join .. write.tcl]

# Nets of each letter as bulk, gate, drain and source
set nmos_nets {D {VSS VSS VSS VSS} A {VSS GA DA S} B {VSS GB DB S} P {VSS PC XA DA} Q {VSS PC XB DB}}
set pmos_nets {D {VDD VDD VDD VDD} A {VDD PG DA VDD} B {VDD PG DB VDD}}

# Netlist of a pair with end dummies, one line for each finger
proc pair_netlist {name model bulk ports units size} {
    set lines [list "* $name" ".subckt $name $ports"]
    set index 0
    foreach {letter nets} $units {
        incr index
        lappend lines "X${letter}_$index $nets $bulk $model $size ng=1"
    }
    lappend lines ".ends $name"
    return $lines
}

set pair_units {D {VSS VSS VSS} A {DA GA S} B {DB GB S} B {S GB DB} A {DA GA S} D {VSS VSS VSS}}

# Write an ABBA pair in 1 nm units with group A moved right by 20 nm and by 21 nm, which puts
# A and B 10 nm and 10.5 nm off their common centre
foreach {name shift} {pair_at 20 pair_past 21} {
    write $name.ext [concat [header 0.1 sg13_lv_nmos] [row sg13_lv_nmos $nmos_nets {D A B B A D} 0 0 500 1000 130 A $shift]]
    write $name.spice [pair_netlist $name sg13_lv_nmos VSS "DA DB GA GB S VSS" $pair_units "w=1u l=0.13u"]
}

# Write branches of one and two units with the lone unit 18 nm off the middle, in both orders.
# The lone unit is 12 nm off the common centre and the pair 6 nm.
write unequal_ab.ext [concat [header 0.1 sg13_lv_nmos] [row sg13_lv_nmos $nmos_nets {D B A B D} 0 0 500 1000 130 A 18]]
write unequal_ab.spice [pair_netlist unequal_ab sg13_lv_nmos VSS "DA DB GA GB S VSS" \
    {D {VSS VSS VSS} A {DA GA S} B {DB GB S} B {S GB DB} D {VSS VSS VSS}} "w=1u l=0.13u"]
write unequal_ba.ext [concat [header 0.1 sg13_lv_nmos] [lreverse [row sg13_lv_nmos $nmos_nets {D A B A D} 0 0 500 1000 130 B 18]]]
write unequal_ba.spice [pair_netlist unequal_ba sg13_lv_nmos VSS "DA DB GA GB S VSS" \
    {D {VSS VSS VSS} A {DA GA S} B {DB GB S} A {S GA DA} D {VSS VSS VSS}} "w=1u l=0.13u"]

# Write an nmos row and a pmos row in Magic's 5 nm units, each with a dummy at both ends
write nmos_row.ext [concat [header 0.5 sg13_lv_nmos] [row sg13_lv_nmos $nmos_nets {D A B B A D} 0 0 100 200 26]]
write nmos_row.spice [pair_netlist nmos_row sg13_lv_nmos VSS "DA DB GA GB S VSS" $pair_units "w=1u l=0.13u"]
write pmos_row.ext [concat [header 0.5 sg13_lv_pmos] [row sg13_lv_pmos $pmos_nets {D A B B A D} 0 0 100 200 26]]
write pmos_row.spice [pair_netlist pmos_row sg13_lv_pmos VDD "DA DB PG VDD" \
    {D {VDD VDD VDD} A {DA PG VDD} B {DB PG VDD} B {DB PG VDD} A {DA PG VDD} D {VDD VDD VDD}} "w=1u l=0.13u"]

# Write both rows again with each end unit swapped for the dummy beside it, which keeps the
# counts and the centroids and leaves only the row ends wrong
write nmos_swapped.ext [concat [header 0.5 sg13_lv_nmos] [row sg13_lv_nmos $nmos_nets {A D B B D A} 0 0 100 200 26]]
write pmos_swapped.ext [concat [header 0.5 sg13_lv_pmos] [row sg13_lv_pmos $pmos_nets {A D B B D A} 0 0 100 200 26]]

# Netlist of a pair of 1 x 0.13 um fingers with cascodes of 2 x 0.5 um
proc families_netlist {name} {
    return [list "* $name" ".subckt $name DA DB GA GB PC S XA XB VSS" \
        "XD_1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
        "XD_2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
        "XA DA GA S VSS sg13_lv_nmos w=2u l=0.13u ng=2" \
        "XB DB GB S VSS sg13_lv_nmos w=2u l=0.13u ng=2" \
        "XD_3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1" \
        "XD_4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1" \
        "XP XA PC DA VSS sg13_lv_nmos w=4u l=0.5u ng=2" \
        "XQ XB PC DB VSS sg13_lv_nmos w=4u l=0.5u ng=2" ".ends $name"]
}

# Write the pair with its cascodes in a row of their own, centred 5 um to the right of the pair
# and 2 um above it. One centre for every finger would put each group 2.5 um off.
set main [row sg13_lv_nmos $nmos_nets {D A B B A D} 0 0 100 200 26]
write families_ab.ext [concat [header 0.5 sg13_lv_nmos] $main [row sg13_lv_nmos $nmos_nets {D P Q Q P D} 1000 400 100 400 100]]
write families_ab.spice [families_netlist families_ab]

# Write the same with the cascodes first, 5 um to the left and 2 um below
write families_ba.ext [concat [header 0.5 sg13_lv_nmos] [row sg13_lv_nmos $nmos_nets {D P Q Q P D} -1000 -400 100 400 100] $main]
write families_ba.spice [families_netlist families_ba]

# Write the first again with one cascode group moved right by 25 nm, 12.5 nm off its own centre
write families_off.ext [concat [header 0.5 sg13_lv_nmos] $main [row sg13_lv_nmos $nmos_nets {D P Q Q P D} 1000 400 100 400 100 P 5]]
write families_off.spice [families_netlist families_off]

# Write a flat layout in 5 nm units with a contacted tap ring around a box given in um, one
# contact on each side away from the corners, and a gap given as side and span in um
proc ring_mag {name box kind {gap {}}} {
    set layers [dict get {ntap {nsubdiff nsubdiffcont} ptap {psubdiff psubdiffcont}} $kind]
    lassign $layers diffusion contact
    lassign [lmap value $box {expr {round($value * 200)}}] x0 y0 x1 y1
    set w 80
    set sides [dict create \
        bottom [list [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] $y0] \
        top [list [expr {$x0 - $w}] $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]] \
        left [list [expr {$x0 - $w}] $y0 $x0 $y1] \
        right [list $x1 $y0 [expr {$x1 + $w}] $y1]]
    set xm [expr {($x0 + $x1) / 2}]
    set ym [expr {($y0 + $y1) / 2}]
    set cuts [list [list $xm [expr {$y0 - 56}] [expr {$xm + 32}] [expr {$y0 - 24}]] \
        [list $xm [expr {$y1 + 24}] [expr {$xm + 32}] [expr {$y1 + 56}]] \
        [list [expr {$x0 - 56}] $ym [expr {$x0 - 24}] [expr {$ym + 32}]] \
        [list [expr {$x1 + 24}] $ym [expr {$x1 + 56}] [expr {$ym + 32}]]]

    # Cut the gap out of the side it names
    set pieces {}
    dict for {side rect} $sides {
        lassign $rect a b c d
        if {[lindex $gap 0] ne $side} {
            lappend pieces $rect
            continue
        }
        lassign [lmap value [lrange $gap 1 2] {expr {round($value * 200)}}] from to
        if {$side in {left right}} {
            lappend pieces [list $a $b $c $from] [list $a $to $c $d]
        } else {
            lappend pieces [list $a $b $from $d] [list $to $b $c $d]
        }
    }

    set text "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n"
    if {$kind eq "ntap"} {
        append text "<< nwell >>\nrect [expr {$x0 - $w - 62}] [expr {$y0 - $w - 62}] [expr {$x1 + $w + 62}] [expr {$y1 + $w + 62}]\n"
    }
    foreach layer [list $diffusion $contact metal1] rects [list $pieces $cuts $pieces] {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect [join $rect]\n"
        }
    }
    append text "<< end >>\n"
    set handle [open $name w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $name"
}

# Write a pmos pair of 2 x 1 um fingers in an ntap ring 2 um clear of the devices, whole and
# with a gap from y = -1 to -0.5 um in its right side
write ntap_ring.ext [concat [header 0.5 sg13_lv_pmos] [row sg13_lv_pmos $pmos_nets {D A B B A D} 0 0 400 400 200]]
write ntap_ring.spice [pair_netlist ntap_ring sg13_lv_pmos VDD "DA DB PG VDD" \
    {D {VDD VDD VDD} A {DA PG VDD} B {DB PG VDD} B {DB PG VDD} A {DA PG VDD} D {VDD VDD VDD}} "w=2u l=1u"]
ring_mag ntap_ring.mag {-2.0 -2.0 12.0 2.0} ntap
ring_mag ntap_ring_gap.mag {-2.0 -2.0 12.0 2.0} ntap {right -1.0 -0.5}

# Nets of the chopper quad's paths and of a row of transmission gates, as bulk, gate, drain and source
set quad_nets {
    D {VSS VSS VSS VSS} N1 {VSS PHI1 OUT1 IN1} N2 {VSS PHI1 OUT2 IN2} N3 {VSS PHI2 OUT2 IN1} N4 {VSS PHI2 OUT1 IN2}
    E {VDD VDD VDD VDD} P1 {VDD PHI1_N OUT1 IN1} P2 {VDD PHI1_N OUT2 IN2} P3 {VDD PHI2_N OUT2 IN1} P4 {VDD PHI2_N OUT1 IN2}
}
set tgate_nets {
    D {VSS VSS VSS VSS} N1 {VSS S1 B1 A1} N2 {VSS S2 B2 A2} N3 {VSS S3 B3 A3}
    E {VDD VDD VDD VDD} P1 {VDD S1_N B1 A1} P2 {VDD S2_N B2 A2} P3 {VDD S3_N B3 A3}
}

# Netlist of an nmos row and a pmos row, one line for each unit, E standing for a pmos dummy
proc two_row_netlist {name ports nets rows size} {
    set lines [list "* $name" ".subckt $name $ports"]
    set index 0
    foreach letters $rows {
        foreach letter $letters {
            incr index
            lassign [dict get $nets $letter] bulk gate drain source
            set model [expr {$bulk eq "VDD" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
            lappend lines "X[string map {E D} $letter]_$index $drain $gate $source $bulk $model $size ng=1"
        }
    }
    lappend lines ".ends $name"
    return $lines
}

# Quad rows with the units of one path moved right in both rows
proc quad_rows {nets moved shift} {
    set lower [row sg13_lv_nmos $nets {D N1 N3 N4 N2 N2 N4 N3 N1 D} 0 0 4500 3000 1500 N$moved $shift]
    set upper [row sg13_lv_pmos $nets {E P1 P3 P4 P2 P2 P4 P3 P1 E} 0 30000 4500 3000 1500 P$moved $shift]
    return [concat $lower $upper]
}

# Write quads of 1 x 0.5 um units 1.5 um apart in rows 10 um apart, in units of a third of a nm,
# so that the bound falls on the grid. Moving a path by 40 units (13.3 nm) puts it 30 units,
# 0.0100 um, off its row's common centre and the other paths 10 units. Moving it by 41 units puts
# it 0.01025 um off. Path 1 is listed first of the groups and path 4 last.
set quad_ports "VSS IN1 OUT1 OUT2 IN2 PHI1 PHI2 VDD PHI2_N PHI1_N"
set quad_units {{D N1 N3 N4 N2 N2 N4 N3 N1 D} {E P1 P3 P4 P2 P2 P4 P3 P1 E}}
foreach {name moved shift} {quad_centred 1 0 quad_first_at 1 40 quad_first_past 1 41 quad_last_at 4 40 quad_last_past 4 41} {
    write $name.ext [concat [header [expr {1.0 / 30}] {sg13_lv_nmos sg13_lv_pmos}] [quad_rows $quad_nets $moved $shift]]
    write $name.spice [two_row_netlist $name $quad_ports $quad_nets $quad_units "w=1u l=0.5u"]
}

# Write a row of three transmission gates in 5 nm units, 1.5 um apart, which stand alone
write switch_tgate.ext [concat [header 0.5 {sg13_lv_nmos sg13_lv_pmos}] \
    [row sg13_lv_nmos $tgate_nets {D N1 N2 N3 D} 0 0 300 200 100] [row sg13_lv_pmos $tgate_nets {E P1 P2 P3 E} 0 2000 300 200 100]]
write switch_tgate.spice [two_row_netlist switch_tgate "VSS A1 B1 A2 B2 A3 B3 S1 S2 S3 VDD S1_N S2_N S3_N" \
    $tgate_nets {{D N1 N2 N3 D} {E P1 P2 P3 E}} "w=1u l=0.5u"]
