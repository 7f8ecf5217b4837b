# Limits and bad input of the generators

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Counts at and just past their limits
test limits-m-zero {M = 0 is refused} -body {
    bedtrim::npn_plan 0 8
} -returnCodes error -result {npn_plan: M must be a whole number of at least 1, not '0'}

test limits-m-one {M = 1 is the least array} -body {
    dict get [bedtrim::npn_plan 1 8] side
} -result 3

test limits-n-zero {N = 0 is refused} -body {
    bedtrim::npn_plan 1 0
} -returnCodes error -result {npn_plan: N must be a whole number of at least 1, not '0'}

test limits-m-garbled {a count that is not a number is refused} -body {
    bedtrim::npn_plan two 8
} -returnCodes error -result {npn_plan: M must be a whole number of at least 1, not 'two'}

test limits-n-fraction {a fractional N is refused} -body {
    bedtrim::npn_plan 1 8.5
} -returnCodes error -result {npn_plan: N must be a whole number of at least 1, not '8.5'}

test limits-n-missing {an empty N is refused} -body {
    bedtrim::npn_plan 1 {}
} -returnCodes error -result {npn_plan: N must be a whole number of at least 1, not ''}

test limits-n-off-grid {an N whose array is not a square is refused} -body {
    bedtrim::npn_plan 1 7
} -returnCodes error -result {npn_plan: N = 7 does not fit the grid, M (1 + N) = 8 units is not a square}

test limits-n-past-grid {one more than a square is refused} -body {
    bedtrim::npn_plan 1 9
} -returnCodes error -result {npn_plan: N = 9 does not fit the grid, M (1 + N) = 10 units is not a square}

# Switched groups
test limits-switched-one {a switched group of one unit is refused} -body {
    bedtrim::npn_plan 1 8 {1}
} -returnCodes error -result {npn_plan: switched group 1 must be a whole number of at least 2, not '1'}

test limits-switched-two {a switched group of two units is the least} -body {
    llength [lsearch -all -index 2 [dict get [bedtrim::npn_plan 1 8 {2}] units] s1]
} -result 2

test limits-switched-odd {a switched group of odd size is refused} -body {
    bedtrim::npn_plan 9 8 {2 3}
} -returnCodes error -result {npn_plan: switched group 2 has 3 units, and a switched group must be whole mirror pairs}

test limits-switched-all {switched groups that take every Q2 unit are refused} -body {
    bedtrim::npn_plan 1 8 {2 2 2 2}
} -returnCodes error -result {npn_plan: the switched groups take 8 of the 1 x 8 Q2 units and leave no fixed part}

test limits-switched-all-but-two {switched groups may leave one fixed pair} -body {
    llength [lsearch -all -index 2 [dict get [bedtrim::npn_plan 1 8 {2 2 2}] units] q2]
} -result 2

test limits-odd-without-centre {odd Q1 and Q2 on a core with no centre unit are refused} -body {
    bedtrim::npn_plan 1 3
} -returnCodes error -result {npn_plan: groups q1, q2 have odd sizes, and only a group holding the centre may}

# Kit and cells
test limits-no-pdk-root {a missing PDK_ROOT is refused} -body {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    catch {bedtrim::kit_library} message
    array set ::env $saved
    set message
} -result {kit_library: PDK_ROOT is not set}

test limits-empty-pdk-root {a PDK_ROOT without the kit's library is refused} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    catch {bedtrim::kit_library} message
    unset ::env(PDK_ROOT)
    array set ::env $saved
    string match {kit_library: cannot read *sg13g2_pr.gds} $message
} -result 1

test limits-unknown-cell {a cell that has no recipe is refused} -body {
    bedtrim::recipe npn_array_2x2
} -returnCodes error -result {recipe: no primitive cell named 'npn_array_2x2'}

test limits-unknown-group {a group name that the array does not use is refused} -body {
    bedtrim::npn_nets q3
} -returnCodes error -result {npn_nets: unknown group 'q3'}

test limits-unknown-track {a net with no column track is refused} -body {
    bedtrim::npn_track_offset [bedtrim::npn_plan 1 8] BS1
} -returnCodes error -result {npn_track_offset: no track for net 'BS1'}

# Guard ring
test limits-ring-garbled {a ring corner that is not a length is refused} -body {
    bedtrim::tap_ring 0 0 10um 10
} -returnCodes error -result {tap_ring: '10um' is not a length in um}

test limits-ring-too-small {an enclosed side just under 1 um is refused} -body {
    bedtrim::tap_ring 0 0 0.995 10
} -returnCodes error -result {tap_ring: the enclosed area must be at least 1 um on each side}

test limits-ring-least {an enclosed side of 1 um is drawn} -body {
    forget_drawing
    bedtrim::tap_ring 0 0 1.0 1.0
} -result {-0.4 -0.4 1.4 1.4}

cleanupTests
