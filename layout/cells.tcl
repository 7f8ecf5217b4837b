# Primitive cells at three sizes

namespace eval bedtrim {
    variable cells {
        npn_array_1x8   {npn_array 1 8 {}}
        npn_array_4x32  {npn_array 4 8 {}}
        npn_array_9x72  {npn_array 9 8 {2 2 2 2 2 2 2}}
        guard_ring_10x10 {guard_ring 10 10}
        guard_ring_20x20 {guard_ring 20 20}
        guard_ring_30x30 {guard_ring 30 30}
        mim_array_2x2   {mim_array 2 2 10}
        mim_array_4x4   {mim_array 4 4 20}
        mim_array_8x8   {mim_array 8 8 24.75}
        rppd_string_16  {rppd_string {R1 8 R3 24} 16}
        rppd_string_64  {rppd_string {R1 16 R2A 40 R3 97} 64}
        rppd_string_bandgap {rppd_string {R1 72 R2A 462 R2B 462 R3 297} 64}
    }
}

# Look up one cell's recipe
proc bedtrim::recipe {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "recipe: no primitive cell named '$cell'"
    }
    return [dict get $cells $cell]
}
