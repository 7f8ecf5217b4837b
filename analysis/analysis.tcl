# Hand analysis of the bandgap

namespace eval hand {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {kit core design trim budget mos noise psr headroom} {
    source [file join $hand::home $part.tcl]
}

# Design with R1, R2 and R3 sized for the chosen current and zero TC, in whole segments
proc hand::sized {} {
    variable design
    variable sized_cache
    if {![info exists sized_cache]} {
        set exact [size_core $design]
        set unit [dict get [segment $exact] ohms]
        set ratio [expr {[dict get $exact r2] / [dict get $exact r1]}]

        # Round R1, keep R2/R1, then size R3 for 0.600 V at the rounded current
        set n1 [expr {int(round([dict get $exact r1] / $unit))}]
        set n2 [expr {int(round($ratio * $n1))}]
        set sized_cache $exact
        dict set sized_cache r1 [expr {$n1 * $unit}]
        dict set sized_cache r2 [expr {$n2 * $unit}]
        dict set sized_cache r3 1.0
        set current [dict get [core $sized_cache 27.0] i]
        set n3 [expr {int(round(0.600 / ([dict get $exact k] * $current) / $unit))}]
        dict set sized_cache r3 [expr {$n3 * $unit}]
        foreach name {r1 r2 r3} count [list $n1 $n2 $n3] {
            dict set sized_cache ${name}_segments $count
            dict set sized_cache ${name}_exact [dict get $exact $name]
        }
    }
    return $sized_cache
}
