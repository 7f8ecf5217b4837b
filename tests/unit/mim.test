# cap_cmim array plan and drawing

source [file join [file dirname [file normalize [info script]]] setup.tcl]

test mim-kit-densities {the kit gives cap_cmim 1.5 fF/um2 at the typical corner and 0.19 fF/um of edge} {
    list [kit::cmim_density] [kit::cmim_perimeter]
} {1.5e-15 1.9e-16}

test mim-kit-corners {the cap corners scale the area density by 0.9 and 1.1} {
    list [format %.2f [expr {[kit::cmim_density bcs] / [kit::cmim_density]}]] \
         [format %.2f [expr {[kit::cmim_density wcs] / [kit::cmim_density]}]]
} {0.90 1.10}

test mim-plan-count {a 4 x 4 plan holds 16 units on one pitch} {
    set plan [bedtrim::mim_plan 4 4 20]
    list [llength [dict get $plan units]] [dict get $plan pitch]
} {16 21.800}

test mim-plan-farads {the bandgap's 8 x 8 array of 24.75 um units gives 60 pF within 0.5 %} {
    set farads [dict get [bedtrim::mim_plan 8 8 24.75] farads]
    expr {abs($farads / 60e-12 - 1.0) < 0.005}
} 1

test mim-plan-unequal-rows {rows and columns of unequal count keep their order in both orders} {
    set wide [bedtrim::mim_plan 2 3 10]
    set tall [bedtrim::mim_plan 3 2 10]
    list [lindex [dict get $wide units] end] [lindex [dict get $tall units] end]
} {{1 2 23.6 11.8} {2 1 11.8 23.6}}

test mim-rows-zero {zero rows are refused} -body {
    bedtrim::mim_plan 0 4 10
} -returnCodes error -result {mim_plan: rows must be a whole number of at least 1, not '0'}

test mim-columns-garbled {a column count that is not a number is refused} -body {
    bedtrim::mim_plan 2 two 10
} -returnCodes error -result {mim_plan: columns must be a whole number of at least 1, not 'two'}

test mim-side-small {a side just under 2 um is refused} -body {
    bedtrim::mim_plan 2 2 1.99
} -returnCodes error -result {mim_plan: the unit side must be from 2.0 to 30.0 um, not '1.99'}

test mim-side-large {a side just over 30 um is refused} -body {
    bedtrim::mim_plan 2 2 30.01
} -returnCodes error -result {mim_plan: the unit side must be from 2.0 to 30.0 um, not '30.01'}

test mim-side-limits {sides of exactly 2 and 30 um are drawn} {
    list [dict get [bedtrim::mim_plan 1 1 2.0] side] [dict get [bedtrim::mim_plan 1 1 30.0] side]
} {2.0 30.0}

test mim-side-off-grid {a side off the 10 nm grid is refused} -body {
    bedtrim::mim_plan 2 2 10.005
} -returnCodes error -result {mim_plan: the unit side 10.005 um is not on the 10 nm grid}

test mim-side-garbled {a side given with a unit is refused} -body {
    bedtrim::mim_plan 2 2 10um
} -returnCodes error -result {mim_plan: the unit side must be from 2.0 to 30.0 um, not '10um'}

cleanupTests
