Bandgap at the corner crossings
===============================

The sign-off judges the bandgap at four locked corners (tt, ss_cold_low, ff_hot_low and fs_high). They pair slow transistors with cold and weak passives, and fast transistors with hot and strong passives. The crossings take these pairings apart. They are run once on the schematic with the three shortest benches (psr, temp and startup), outside the gate. ``make signoff`` and CI do not run them.

Crossings
---------

For res, cap and hbt the kit's corners are bcs (low sheet resistance, strong) and wcs (high sheet resistance, weak), as in the locked corners. Every crossing is at VDD 1.14 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature (C)
     - res, cap, hbt
     - what it crosses
   * - ss_hot_low
     - ss
     - 125
     - wcs, wcs, wcs
     - process against temperature (ss_cold_low at the hot end)
   * - ff_cold_low
     - ff
     - -40
     - bcs, bcs, bcs
     - process against temperature (ff_hot_low at the cold end)
   * - ss_cold_bcs
     - ss
     - -40
     - bcs, bcs, bcs
     - passives against transistors (ss_cold_low with strong passives)
   * - ff_hot_wcs
     - ff
     - 125
     - wcs, wcs, wcs
     - passives against transistors (ff_hot_low with weak passives)
   * - tt_wcs
     - tt
     - 27
     - wcs, wcs, wcs
     - passives against transistors
   * - tt_bcs
     - tt
     - 27
     - bcs, bcs, bcs
     - passives against transistors
   * - sf_cold_low
     - sf
     - -40
     - bcs, bcs, wcs
     - skewed process at the low supply and the cold end
   * - fs_hot_low
     - fs
     - 125
     - wcs, wcs, bcs
     - skewed process at the low supply and the hot end

The locked fs_high takes res and cap with the nmos (fast, bcs) and hbt with the pmos (slow, wcs). The two skewed crossings take each of them the other way.

The temp bench sets its own temperatures (27 C for the code table, then a sweep from -40 to 125 C), so only the process, the supply and the passives of a crossing bear on it. ss_hot_low therefore repeats the temp run of ss_cold_low, and ff_cold_low that of ff_hot_low. Both gave the figures of the locked corners in Bandgap schematic, section Figures on the schematic, which checks that the configuration reaches the same schematic and decks.

Running the crossings
---------------------

Run this from the project's root::

   make crossings

The target runs ``signoff sim`` on bench/bandgap/crossings.toml with the psr, temp and startup benches, ``--schematic``, the eight crossings in ``--corner``, ``--samples 0`` and ``-j 3``. Each run's deck and log go to build/crossings/spec/BENCH/CROSSING, and signoff's table to build/crossings/spec/table.md. The printed output is kept in build/crossings.out, because signoff empties build/crossings before it starts. The target exits with the status of ``signoff sim``, which is non-zero while a run gives no value. signoff's table marks a row as not measured while any crossing gives it no value, so read the figures from build/crossings.out, which prints them for each bench and crossing.

``signoff sim`` takes no analog configuration without a tt corner of typical passives and two extremes of process. ``signoff validate`` refused a configuration holding only the crossings (with tt_wcs and tt_bcs as its tt corners), and accepted one with a tt corner of typical passives added. The crossings configuration therefore includes signoff/bandgap.limits.toml, which brings in the four locked corners and the specification rows, and adds the eight crossings to them. ``--corner`` keeps the run to the crossings. It also moves the Monte Carlo row tc_mc (40 samples at tt) to the first crossing, so ``--samples 0`` leaves that row out.

A whole run takes about 16 minutes with three ngspice runs at a time on a shared 8-core machine.

Figures
-------

The figures come from one run of ``make crossings`` at commit 3632aac, with a clean working tree (16 min 23 s wall). An earlier run of the same command on the same schematic, decks and corners printed the same figures. A run that failed to converge or printed an ngspice error counts as failing, and its figures are shown as "no value". The limits are those of signoff/bandgap.limits.toml and the project rows of signoff/bandgap.toml (tc_code_gap and leg_na). Stretch rows gate nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot_low
     - ff_cold_low
     - ss_cold_bcs
     - ff_hot_wcs
     - tt_wcs
     - tt_bcs
     - sf_cold_low
     - fs_hot_low
     - limit
   * - psr_dc_db
     - -65.0
     - -63.7
     - -65.6
     - fails (phase 1 -53.5, phase 2 no value in this run)
     - -60.4
     - -60.1
     - -21.7, fails
     - -59.7
     - -55
   * - psr_1mhz_db, phase 1 and 2
     - -55.9, -55.9
     - -52.4, -52.4
     - -54.2, -54.2
     - no value
     - -55.2, -55.2
     - -53.3, -53.3
     - -50.1, -53.6
     - -55.0, -55.0
     - -30 (stretch)
   * - tc_ppm
     - 18.2
     - 16.5
     - 7.2
     - 11.9
     - 13.0
     - no value, fails
     - 6.2
     - 7.7
     - 40 (stretch 15)
   * - tc_code
     - 3
     - 4
     - 4
     - 3
     - 3
     - no value
     - 2
     - 5
     -
   * - tc_code_gap
     - 0
     - 0
     - 0
     - 0
     - 0
     - no value, fails
     - 0
     - 0
     - 0
   * - trim_code
     - 31
     - 32
     - 32
     - 31
     - 31
     - no value
     - 32
     - 31
     -
   * - vref_27 (V)
     - 0.59881
     - 0.59903
     - 0.59956
     - 0.59828
     - 0.59866
     - no value
     - 0.59936
     - 0.59835
     -
   * - idd_25_ua
     - 33.8
     - 40.7
     - 40.2
     - 34.3
     - 34.0
     - no value
     - 40.4
     - 34.1
     -
   * - t99_us
     - 59.8
     - 29.0
     - 36.4
     - no value, fails
     - 44.7
     - 32.3
     - no value, fails
     - 42.7
     - 200
   * - leg_na
     - 0.247
     - 0.005
     - 0.004
     - no value, fails
     - 0.009
     - 0.010
     - 0.007
     - 0.341
     - 10
   * - vref_dc (V), startup bench
     - 0.60716
     - 0.59883
     - 0.59899
     - no value
     - 0.60479
     - 0.59940
     - 0.30266
     - 0.59549
     -

Every figure that was measured meets its limit, except psr_dc_db at sf_cold_low. psr_dc_db also fails at ff_hot_wcs, where the run gave no chopped figure (Failing cases). tc_ppm at ss_hot_low (18.2) and ff_cold_low (16.5) is above the stretch value of 15 ppm/C, as at their locked corners. The startup bench holds the TC code at 4 and the magnitude code at 32, so vref_dc is an untrimmed value at the crossing's temperature.

Failing cases
-------------

Each failing case is listed in bench/bandgap/crossings_failing.txt, one line each. The causes below come from the run logs and from the checks outside signoff in the next section.

sf_cold_low, psr_dc_db of -21.7 dB (limit -55 dB)
   In phase 1 the operating point failed under gmin and source stepping and fell back on the pseudo-transient. This left the filter unsettled (VREF 0.227 V, VREF_RAW 0.488 V), the state that the decks' nodeset was chosen to avoid. Phase 2 converged at VREF 0.605 V. Run alone, phase 1 gave -15.7 dB and phase 2 gave -65.3 dB, so the bench's figure does not describe the running block. The PSR of the running block at this crossing has not been measured.

sf_cold_low, t99_us with no value (limit 200 us)
   The bench's DC reference is 0.30266 V, the mean of a phase 1 solution with no current (VREF 0.35 mV) and phase 2 at 0.6050 V. The bench only checks that VREF equals VREF_RAW, and it does in the state with no current, so the reference was taken and no retry was made. VREF was then never within 1 % of that reference, and the bench printed no t99_us. On the supply ramp VREF stayed between 0.6040 and 0.6051 V from 50 us to the end of the window, so the block settled at its running state from the deck's nodeset. leg_na (0.007 nA) comes from the transient and is a valid figure.

ff_hot_wcs, psr_dc_db fails (limit -55 dB)
   Both phases reach the running state at this crossing, and each fails the limit on its own, so the chopped PSR at DC fails. In the run above, phase 1 converged at VREF 0.605 V after dynamic gmin stepping and gave -53.5 dB alone. In phase 2 gmin and source stepping failed from the deck's nodeset and the pseudo-transient stopped with "timestep too small", so signoff voided the run and printed no chopped figure.

ff_hot_wcs, t99_us and leg_na with no value (limits 200 us and 10 nA)
   The startup bench's phase 2 operating point failed in the same way, and signoff voided the run. The bench had printed a DC reference of 0.30243 V (half of phase 1) and no t99_us. The transient itself ran. On the supply ramp VREF stayed between 0.6023 and 0.6052 V from 50 us to the end of the window, so the block settled at its running state from the deck's nodeset, and the leg carried 1.27 nA over the last 10 us. The temp bench at this crossing converged, because it solves at 27 C and sweeps from there.

tt_bcs, tc_ppm and tc_code_gap with no value (limits 40 ppm/C and 0 codes)
   The temp bench's first operating point (TC code 0 at 27 C) failed to converge, and signoff voided the run. This is the failure seen on 5 of the 40 Monte Carlo samples at tt (Bandgap schematic, section Figures on the schematic). The psr and startup benches at the same crossing converged at TC code 4.

Checks outside signoff
----------------------

These runs used the decks that signoff wrote for the run above (run.sp and cells.spice of each run folder), with the kit's .spiceinit and ``ngspice -b``. Each one changed only the control section.

.. list-table::
   :header-rows: 1

   * - check
     - crossings
     - result
   * - the psr deck with an op in each phase, printing VREF, VREF_RAW, nodes A, B and C and the supply current
     - all eight
     - At six crossings both phases converged with VREF_RAW within 0.07 mV of VREF, and the phases agreed within 1 uV. sf_cold_low and ff_hot_wcs behaved as described under Failing cases.
   * - the psr deck with each phase's figure at 1 Hz printed on its own
     - sf_cold_low, ff_hot_wcs
     - the phase figures given under Failing cases
   * - the startup deck with the DC reference printed in each phase and VREF measured over the window (mean from 140 to 150 us, least and greatest from 50 to 150 us)
     - sf_cold_low, ff_hot_wcs
     - the values given under Failing cases

What was not run
----------------

- The noise and chopper benches at the crossings. The loop, ripple and trim benches are not written yet, so nothing was run for them (phase margin, ripple, supply current with the clock, trimmed VREF).
- Monte Carlo samples at the crossings.
- The layout, which is not drawn yet. Every figure here is on the schematic.
- Other crossings, such as ss and ff at 1.32 V, or sf and fs at the other end of the temperature range.
- A corrected bench at the failing crossings. The decks were run as committed, and no other start point was tried for the operating points that failed.
