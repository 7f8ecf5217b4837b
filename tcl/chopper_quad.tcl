# Cross-coupled chopper switch quad

# Rows and groups of a quad: four transmission-gate paths, IN1 to OUT1 and IN2 to OUT2 on PHI1,
# IN1 to OUT2 and IN2 to OUT1 on PHI2, each path two sg13_lv_nmos units on the nmos row and two
# sg13_lv_pmos units on the pmos row. size is the unit (finger width, length, an odd finger count,
# so that both sides of a switch have as many strips). Each signal has a track in each half of
# the tracks below a row, in mirrored order, and each path's left unit drops to the first and its
# right unit to the second, so that every path's strips run as far and cross as many tracks in
# each row, and the phase lines and their complements have tracks of their own. A supply
# track between every two signal tracks, and a supply or phase column between every two signal
# columns, keep one path's nodes from coupling to another's, so that both pairings of the four
# nodes see the same capacitance. Each output column lies between a phase line and its complement,
# whose edges cancel on it, and wide tracks keep the wiring's resistance small beside a path's.
proc bedtrim::chopper_quad_plan {size} {
    set paths {1 {IN1 OUT1 PHI1} 2 {IN2 OUT2 PHI1} 3 {IN1 OUT2 PHI2} 4 {IN2 OUT1 PHI2}}
    set groups [dict create]
    dict for {path nets} $paths {
        lassign $nets in out phase
        dict set groups N$path [list $in $out $phase]
        dict set groups P$path [list $in $out ${phase}_N]
    }
    set units {D N1 N2 N3 N4 N4 N3 N2 N1 D}
    set lanes {IN1 IN2 OUT1 OUT2 IN2 IN1 OUT2 OUT1}
    set rows [list \
        [list $size $units [dict create type nmos parity odd below [shielded VSS $lanes] above {VSS PHI1 VSS PHI2 VSS}]] \
        [list $size [string map {N P} $units] [dict create type pmos parity odd below [shielded VDD $lanes] above {VDD PHI2_N VDD PHI1_N VDD}]]]
    return [dict create type nmos rows $rows groups $groups dummy VSS ring ptap column_pitch 2.0 unit_gap 1.5 track_width 0.45 track_pitch 0.75 \
        column_order {PHI1 OUT1 PHI1_N IN1 VSS IN2 VDD PHI2 OUT2 PHI2_N}]
}

# Tracks with a supply track between every two and at both ends
proc bedtrim::shielded {supply lanes} {
    set result [list $supply]
    foreach lane $lanes {
        lappend result $lane $supply
    }
    return $result
}

# Draw a quad in a ptap ring, and return its ports
proc bedtrim::chopper_quad {size} {
    return [mos_draw [chopper_quad_plan $size]]
}
