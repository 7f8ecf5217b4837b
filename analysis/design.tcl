# Bandgap design numbers

namespace eval hand {
    # Chosen values, in SI units (A, ohm, F, m, Hz). The cascode bias holds every main source at
    # main_vsd, so that main device and cascode share the margin at ss_cold_low. The switches take
    # 0.5 um, because at 0.13 um the gates at the trim taps lose their drive at ss_cold_low.
    # The filter resistor is drawn of narrow segments of its own, because it matches nothing and
    # the core's segments would take a tenth of the block for it. The start-up leg's off device
    # is a long pmos, because its leakage at 125 C is an error that the chopper never sees.
    variable design [dict create \
        m 14 \
        n 13 \
        switched {6 6 6 6 6 6 6} \
        code_default 4 \
        i_branch 7.5e-6 \
        r1 0 \
        r2 0 \
        r3 0 \
        k 1 \
        trim_bits 6 \
        filter_r 250e3 \
        filter_w 0.5e-6 filter_l 2e-6 \
        filter_c 60e-12 \
        mim_side 24.75e-6 \
        chopper_hz 250e3 \
        source_w 400e-6 source_l 10e-6 \
        cascode_w 50e-6 cascode_l 1e-6 \
        pair_w 40e-6 pair_l 10e-6 \
        load_w 40e-6 load_l 10e-6 \
        tail_w 10e-6 tail_l 10e-6 \
        leg_type pmos leg_w 1e-6 leg_l 5e-6 \
        load_chopped 1 \
        i_tail 5e-6 \
        i_bias 5e-6 \
        main_vsd 0.22 \
        switch_w 1e-6 switch_l 0.5e-6 \
        phase_load 50e-15 \
        pg_c 2e-12 \
        rppd_w 2e-6 \
        rppd_l 2e-6 \
        tzero 42.5]
}
