# Primitive cells at three sizes

namespace eval bedtrim {
    variable cells {
        npn_array_1x8   {npn_array 1 8 {}}
        npn_array_4x32  {npn_array 4 8 {}}
        npn_array_9x72  {npn_array 9 8 {2 2 2 2 2 2 2}}
        npn_array_14x182 {npn_array 14 13 {6 6 6 6 6 6 6}}
        guard_ring_10x10 {guard_ring 10 10}
        guard_ring_20x20 {guard_ring 20 20}
        guard_ring_30x30 {guard_ring 30 30}
        guard_ring_ntap_10x10 {guard_ring 10 10 ntap}
        guard_ring_ntap_20x20 {guard_ring 20 20 ntap}
        guard_ring_ntap_30x30 {guard_ring 30 30 ntap}
        pmos_mirror_bandgap {pmos_mirror {{10 10 4} {A 10 B 10 O 10} 5} {{6.25 1 2} {A 4 B 4 O 4} 2}}
        pmos_mirror_2x40 {pmos_mirror {{10 10 2} {A 2 B 2} 1}}
        pmos_mirror_1x2x4 {pmos_mirror {{5 2 2} {A 1 B 2 C 4} 1}}
        nmos_pair_40x10 {nmos_pair {5 10 2} 4 2}
        nmos_pair_10x10 {nmos_pair {2.5 10 2} 2 1}
        nmos_pair_160x10 {nmos_pair {10 10 2} 8 4}
        chopper_quad_input {chopper_quad {1 0.5 1}}
        chopper_quad_output {chopper_quad {2 0.5 1}}
        chopper_quad_large {chopper_quad {4 0.5 3}}
        switch_row_tgate_8 {switch_row tgate 8 {1 0.5 1}}
        switch_row_nmos_14 {switch_row nmos 14 {1 0.5 1}}
        switch_row_inv_4 {switch_row inv 4 {0.5 0.5 2}}
        switch_row_pmos_leg {switch_row pmos 2 {1 5 1}}
        switch_row_pmos_bias {switch_row pmos 1 {1 4 1}}
        switch_row_nmos_20 {switch_row nmos 20 {0.5 10 1}}
        mim_array_2x2   {mim_array 2 2 10}
        mim_array_4x4   {mim_array 4 4 20}
        mim_array_8x8   {mim_array 8 8 24.75}
        rppd_string_16  {rppd_string {R1 8 R3 24} 16}
        rppd_string_64  {rppd_string {R1 16 R2A 40 R3 97} 64}
        rppd_string_bandgap {rppd_string {R1 72 R2A 462 R2B 462 R3 297} 64}
        rppd_string_filter {rppd_string {F 217} 0 {0.5 2}}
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
