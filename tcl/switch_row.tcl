# Row of switches or inverters

# Rows and groups of count like cells of one kind, numbered from 1. A transmission gate (tgate)
# joins Ak and Bk through an sg13_lv_nmos under Sk and an sg13_lv_pmos under Sk_N, a single
# nmos or pmos switch joins Ak and Bk under Sk, and an inverter drives OUTk from INk between VSS
# and VDD. Switches take an odd finger count, inverters an even one, so that their outer strips
# are the supply. Every row has a dummy at both ends.
proc bedtrim::switch_row_plan {kind count size} {
    if {![string is integer -strict $count] || $count < 1} {
        error "switch_row: the cell count must be a whole number of at least 1, not '$count'"
    }
    set groups [dict create]
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names C$k
    }
    switch -- $kind {
        tgate {
            set types {nmos pmos}
            set parity odd
        }
        nmos - pmos {
            set types [list $kind]
            set parity odd
        }
        inv {
            set types {nmos pmos}
            set parity even
        }
        default {
            error "switch_row: unknown kind '$kind', known are tgate, nmos, pmos, inv"
        }
    }
    set rows {}
    foreach type $types {
        set prefix [string index $type 0]
        set units {}
        for {set k 1} {$k <= $count} {incr k} {
            set group [string toupper $prefix]$k
            lappend units $group
            switch -- $kind {
                inv {
                    dict set groups $group [list [expr {$type eq "nmos" ? "VSS" : "VDD"}] OUT$k IN$k]
                }
                tgate {
                    dict set groups $group [list A$k B$k [expr {$type eq "nmos" ? "S$k" : "S${k}_N"}]]
                }
                default {
                    dict set groups $group [list A$k B$k S$k]
                }
            }
        }
        lappend rows [list $size [concat D $units D] [dict create type $type parity $parity]]
    }
    set base [expr {$kind eq "pmos" ? "pmos" : "nmos"}]
    return [dict create type $base rows $rows groups $groups dummy [expr {$base eq "pmos" ? "VDD" : "VSS"}] \
        ring [expr {$base eq "pmos" ? "ntap" : "ptap"}]]
}

# Draw a row in its ring, and return its ports
proc bedtrim::switch_row {kind count size} {
    return [mos_draw [switch_row_plan $kind $count $size]]
}
