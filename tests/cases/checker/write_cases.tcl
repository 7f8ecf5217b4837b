#!/usr/bin/env tclsh
# Writer of the layout checker's test cases

cd [file dirname [file normalize [info script]]]

# Header of a Magic extraction file
proc header {scale models} {
    set lines [list "timestamp 0" "version 8.3" "tech ihp-sg13g2" "style ngspice()" "scale 1000 1 $scale" \
        "resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000"]
    foreach m $models {
        switch $m {
            npn13g2 {lappend lines "parameters npn13g2 w1=we l1=le"}
            sg13_lv_nmos {lappend lines "parameters sg13_lv_nmos l=l w=w a1=as p1=ps a2=ad p2=pd"}
            rppd {lappend lines "parameters rppd w=w l=l"}
            cap_cmim {lappend lines "parameters cap_cmim w=w l=l"}
        }
    }
    return $lines
}

# One npn13g2 line, terminals in Magic's order (substrate, base, emitter, collector)
proc npn {x y c b} {
    set e "a_[string map {- n} [expr {$x + 196}]]_[string map {- n} [expr {$y + 404}]]#"
    return "device msubckt npn13g2 $x $y [expr {$x + 1}] [expr {$y + 1}] w1=180 l1=14 \"VSS\" \"$b\" 0 0 \"$e\" 0 2520,388 \"$c\" 0 0"
}

set writer tests/cases/checker/write_cases.tcl
source [file join .. write.tcl]

# Write the hand case, three units of A and one of B
set l [header 0.5 npn13g2]
lappend l [npn 0 0 CA BA] [npn 1440 0 CA BA] [npn 0 1520 CA BA] [npn 1440 1520 CB BB]
write hand.ext $l
write hand.spice [list "* hand" ".subckt hand CA BA CB BB E VSS" "XA1 CA BA E VSS npn13G2" "XA2 CA BA E VSS npn13G2" "XA3 CA BA E VSS npn13G2" "XB CB BB E VSS npn13G2" ".ends hand"]

# Write the offset cases, a 3 x 3 core in 1 nm units with Q1 moved right by d and one Q2 unit moved left by d
foreach {name d} {offset_past 11 offset_at 10} {
    set l [header 0.1 npn13g2]
    for {set row 0} {$row < 3} {incr row} {
        for {set col 0} {$col < 3} {incr col} {
            set x [expr {$col * 7200}]
            set y [expr {$row * 7600}]
            if {$row == 1 && $col == 1} {
                lappend l [npn [expr {$x + $d}] $y C1 B1]
            } elseif {$row == 0 && $col == 0} {
                lappend l [npn [expr {$x - $d}] $y C2 B2]
            } else {
                lappend l [npn $x $y C2 B2]
            }
        }
    }
    write $name.ext $l
    set s [list "* $name" ".subckt $name C1 B1 C2 B2 E VSS" "XQ1 C1 B1 E VSS npn13G2"]
    for {set i 1} {$i <= 8} {incr i} {lappend s "XQ2_$i C2 B2 E VSS npn13G2"}
    lappend s ".ends $name"
    write $name.spice $s
}

# Write the unequal groups, one unit 4 steps off the middle of three, in both orders
set l [header 0.5 npn13g2]
lappend l [npn 104 0 CA BA] [npn 0 0 CB BB] [npn 100 0 CB BB] [npn 200 0 CB BB]
write unequal_ab.ext $l
write unequal_ab.spice [list "* unequal_ab" ".subckt unequal_ab CA BA CB BB E VSS" "XA CA BA E VSS npn13G2" "XB1 CB BB E VSS npn13G2" "XB2 CB BB E VSS npn13G2" "XB3 CB BB E VSS npn13G2" ".ends unequal_ab"]
set l [header 0.5 npn13g2]
lappend l [npn 0 0 CA BA] [npn 100 0 CA BA] [npn 200 0 CA BA] [npn 104 0 CB BB]
write unequal_ba.ext $l
write unequal_ba.spice [list "* unequal_ba" ".subckt unequal_ba CA BA CB BB E VSS" "XA1 CA BA E VSS npn13G2" "XA2 CA BA E VSS npn13G2" "XA3 CA BA E VSS npn13G2" "XB CB BB E VSS npn13G2" ".ends unequal_ba"]

# Write the switched groups on a 4 x 4 core, mirrored and skewed
foreach {name s1 s2} {switched_mirrored {{0 0} {3 3}} {{3 0} {0 3}} switched_skewed {{0 0} {3 0}} {{0 3} {3 3}}} {
    set l [header 0.5 npn13g2]
    set owner [dict create]
    foreach p {{1 1} {2 2} {1 2} {2 1}} {dict set owner $p q1}
    foreach p $s1 {dict set owner $p s1}
    foreach p $s2 {dict set owner $p s2}
    set s [list "* $name" ".subckt $name C1 B1 C2 B2 BS1 BS2 E VSS"]
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            set g [expr {[dict exists $owner [list $col $row]] ? [dict get $owner [list $col $row]] : "q2"}]
            switch $g {q1 {set c C1; set b B1} q2 {set c C2; set b B2} s1 {set c C2; set b BS1} s2 {set c C2; set b BS2}}
            lappend l [npn [expr {$col * 100}] [expr {$row * 100}] $c $b]
            lappend s "X${row}_$col $c $b E VSS npn13G2"
        }
    }
    lappend s ".ends $name"
    write $name.ext $l
    write $name.spice $s
}

# Write a 1:8 array with its dummy ring, placed where Magic puts the kit's units
set l [header 0.5 npn13g2]
set s [list "* array" ".subckt array C1 B1 C2 B2 E VSS"]
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        if {$row == 0 || $col == 0 || $row == 4 || $col == 4} {
            set c VSS; set b VSS; set e VSS
        } elseif {$row == 2 && $col == 2} {
            set c C1; set b B1; set e E
        } else {
            set c C2; set b B2; set e E
        }
        lappend l [npn [expr {-203 + $col * 1440}] [expr {-494 + $row * 1520}] $c $b]
        lappend s "X${row}_$col $c $b $e VSS npn13G2"
    }
}
lappend s ".ends array"
write array.ext $l
write array.spice $s

# Write a cell with no devices
write empty.ext [header 0.5 {}]
write empty.spice [list "* empty" ".subckt empty C B E VSS" "XQ C B E VSS npn13G2" ".ends empty"]

# Write an ABBA MOS pair with end dummies, and two parallel rppd segments
set l [header 0.5 {sg13_lv_nmos rppd}]
lappend l {device msubckt sg13_lv_nmos -100 0 -99 1 l=26 w=200 "VSS" "VSS" 52 0 "VSS" 200 13600,536 "VSS" 200 13600,536}
lappend l {device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=200 "VSS" "GA" 52 0 "DA" 200 13600,536 "S" 200 13600,536}
lappend l {device msubckt sg13_lv_nmos 100 0 101 1 l=26 w=200 "VSS" "GB" 52 0 "S" 200 13600,536 "DB" 200 13600,536}
lappend l {device msubckt sg13_lv_nmos 200 0 201 1 l=26 w=200 "VSS" "GB" 52 0 "DB" 200 13600,536 "S" 200 13600,536}
lappend l {device msubckt sg13_lv_nmos 300 0 301 1 l=26 w=200 "VSS" "GA" 52 0 "S" 200 13600,536 "DA" 200 13600,536}
lappend l {device msubckt sg13_lv_nmos 400 0 401 1 l=26 w=200 "VSS" "VSS" 52 0 "VSS" 200 13600,536 "VSS" 200 13600,536}
lappend l {device rsubckt rppd 0 500 1 501 w=200 l=800 "VSS" "a_0_500#" 0 0 "N1" 200 17200,572 "N2" 200 17200,572}
lappend l {device rsubckt rppd 300 500 301 501 w=200 l=800 "VSS" "a_300_500#" 0 0 "N2" 200 17200,572 "N1" 200 17200,572}
write mos.ext $l
write mos.spice [list "* mos" ".subckt mos DA DB GA GB S N1 N2 VSS" \
    "XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XA1 DA GA S VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XB1 DB GB S VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XB2 S GB DB VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XA2 DA GA S VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XR1 N1 N2 VSS rppd w=1u l=4u b=0" \
    "XR2 N1 N2 VSS rppd w=1u l=4u b=0" ".ends mos"]

# Write a 2 x 2 cap_cmim array
set l [header 0.5 cap_cmim]
foreach {x y} {-4240 -12960 120 -12960 -4240 -12400 120 -12400} {
    lappend l "device csubckt cap_cmim $x $y [expr {$x + 1}] [expr {$y + 1}] w=4000 l=4000 \"None\" \"TOP\" 15024 0 \"BOT\" 0 295614400,304000"
}
write mim.ext $l
write mim.spice [list "* mim" ".subckt mim TOP BOT" \
    "XC_0_0 TOP BOT cap_cmim w=20e-6 l=20e-6" "XC_0_1 TOP BOT cap_cmim w=20e-6 l=20e-6" \
    "XC_1_0 TOP BOT cap_cmim w=20e-6 l=20e-6" "XC_1_1 TOP BOT cap_cmim w=20e-6 l=20e-6" ".ends mim"]

# One rppd segment of 2 x 1 um, ends in Magic's order
proc rppd {x y a b {l 200}} {
    set body "a_[string map {- n} $x]_[string map {- n} $y]#"
    return "device rsubckt rppd $x $y [expr {$x + 1}] [expr {$y + 1}] w=400 l=$l \"VSS\" \"$body\" 0 0 \"$a\" 400 34400,972 \"$b\" 400 34400,972"
}

# Write a string with chain A of 2 segments inside chain B of 6, whose halves meet at the labelled tap B_3, and a dummy at each end
set l [header 0.5 rppd]
set s [list "* string" ".subckt string A_0 A_2 B_0 B_3 B_6 VSS"]
set sites {
    VSS VSS - VSS VSS
    B_0 a_1160_n86# B B_1 XB_1
    a_1160_n86# a_1740_n86# B B_2 XB_2
    a_1740_n86# B_3 B B_3 XB_3
    A_0 a_2900_n86# A A_1 XA_1
    a_2900_n86# A_2 A A_2 XA_2
    B_3 a_4060_n86# B B_4 XB_4
    a_4060_n86# a_4640_n86# B B_5 XB_5
    a_4640_n86# B_6 B B_6 XB_6
    VSS VSS - VSS VSS
}
set col 0
set previous [dict create A A_0 B B_0]
foreach {a b group node name} $sites {
    lappend l [rppd [expr {$col * 580}] 0 $a $b]
    if {$group eq "-"} {
        lappend s "XD_$col VSS VSS VSS rppd w=2e-6 l=1e-6 b=0"
    } else {
        lappend s "$name [dict get $previous $group] $node VSS rppd w=2e-6 l=1e-6 b=0"
        dict set previous $group $node
    }
    incr col
}
lappend s ".ends string"
write string.ext $l
write string.spice $s

# Write unequal chains, one segment 4 steps off the middle of three, in both orders.
# The second lists its segments backwards with their ends swapped.
set l [header 0.5 rppd]
lappend l [rppd 104 0 A_0 A_1] [rppd 0 0 B_0 a_100_n86#] [rppd 100 0 a_100_n86# a_200_n86#] [rppd 200 0 a_200_n86# B_3]
write chains_ab.ext $l
write chains_ab.spice [list "* chains_ab" ".subckt chains_ab A_0 A_1 B_0 B_3 VSS" "XA_1 A_0 A_1 VSS rppd w=2u l=1u" \
    "XB_1 B_0 B_1 VSS rppd w=2u l=1u" "XB_2 B_1 B_2 VSS rppd w=2u l=1u" "XB_3 B_2 B_3 VSS rppd w=2u l=1u" ".ends chains_ab"]
set l [header 0.5 rppd]
lappend l [rppd 104 0 B_1 B_0] [rppd 200 0 A_3 a_200_n86#] [rppd 100 0 a_200_n86# a_100_n86#] [rppd 0 0 a_100_n86# A_0]
write chains_ba.ext $l
write chains_ba.spice [list "* chains_ba" ".subckt chains_ba A_0 A_3 B_0 B_1 VSS" "XA_1 A_0 A_1 VSS rppd w=2u l=1u" \
    "XA_2 A_1 A_2 VSS rppd w=2u l=1u" "XA_3 A_2 A_3 VSS rppd w=2u l=1u" "XB_1 B_0 B_1 VSS rppd w=2u l=1u" ".ends chains_ba"]
