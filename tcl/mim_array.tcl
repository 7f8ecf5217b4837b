# cap_cmim array with a shared bottom plate

namespace eval bedtrim {
    # cap_cmim unit limits in um, from the kit's generator
    variable mim_side_range {2.0 30.0}
    variable mim_pitch_extra 1.8
    variable mim_strap 2.0
}

# Check the array's counts and unit size
proc bedtrim::mim_check {rows cols side} {
    variable mim_side_range
    whole_count rows $rows 1 mim_plan
    whole_count columns $cols 1 mim_plan
    lassign $mim_side_range low high
    if {![string is double -strict $side] || $side < $low || $side > $high} {
        error "mim_plan: the unit side must be from $low to $high um, not '$side'"
    }
    if {abs($side / 0.01 - round($side / 0.01)) > 1e-6} {
        error "mim_plan: the unit side $side um is not on the 10 nm grid"
    }
}

# Unit positions, pitch and capacitance of the array, as the kit's generator places them
proc bedtrim::mim_plan {rows cols side} {
    variable mim_pitch_extra
    mim_check $rows $cols $side
    set pitch [on_grid [expr {$side + $mim_pitch_extra}]]
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            lappend units [list $row $col [expr {$col * $pitch}] [expr {$row * $pitch}]]
        }
    }
    set farads [expr {$rows * $cols * ($side * $side * [kit::cmim_density] + 4.0 * $side * [kit::cmim_perimeter])}]
    return [dict create rows $rows cols $cols side $side pitch $pitch units $units farads $farads]
}

# Draw the array into the edit cell, with ports TOP on TopMetal1 and BOT on Metal5
proc bedtrim::mim_array {rows cols side} {
    variable mim_strap
    set plan [mim_plan $rows $cols $side]

    # The kit's generator draws the units and joins each column's plates
    box_um 0 0 0 0
    ::magic::gencell sg13g2::cap_cmim mim_units w $side l $side nx $cols ny $rows bconnect 1 tconnect 1 guard 0
    ::magic::select cell mim_units
    set bounds {}
    foreach value [::magic::box values] {
        lappend bounds [expr {[string map {um {}} $value]}]
    }
    ::magic::select clear
    lassign $bounds x0 y0 x1 y1

    # Join the columns beyond the plates' ends, never over a MIM plate, because top-cell paint
    # over a plate changes the device when the cell is flattened for extraction. Each column's
    # tab is carried on to a strap that keeps TM1.b (1.64 um) and M5.f (0.6 um) from the plates.
    set pitch [dict get $plan pitch]
    set top_strap [expr {$y1 + 0.6}]
    set bottom_strap [expr {$y0 - 0.35}]
    rect m6 $x0 $top_strap $x1 [expr {$top_strap + $mim_strap}]
    rect m5 $x0 [expr {$bottom_strap - $mim_strap}] $x1 $bottom_strap
    for {set col 0} {$col < $cols} {incr col} {
        set centre [expr {$x0 + 0.6 + $side / 2.0 + $col * $pitch}]
        rect m6 [expr {$centre - 0.82}] [expr {$y1 - 0.2}] [expr {$centre + 0.82}] [expr {$top_strap + 0.2}]
        rect m5 [expr {$centre - 0.5}] [expr {$bottom_strap - 0.2}] [expr {$centre + 0.5}] [expr {$y0 + 0.2}]
    }

    # Label the ports on the straps
    pin TOP m6 $x0 $top_strap [expr {$x0 + 1.0}] [expr {$top_strap + $mim_strap}]
    pin BOT m5 $x0 [expr {$bottom_strap - $mim_strap}] [expr {$x0 + 1.0}] $bottom_strap
    return $plan
}
