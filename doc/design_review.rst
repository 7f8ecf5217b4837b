Design review findings
======================

The plan was reviewed once before any design work. The table below gives each finding with the fix that the design carries and the test or run that covers it, so that you can see which check guards a fix before you change the part it concerns. Where the cover is marked *planned*, the test or run does not exist yet, and you will find its item listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - R1
     - With only the output source cascoded, the loop moves PG to cancel the core sources' channel-length modulation, and the output source takes that shift uncancelled. PSR at DC was -28 to -38 dB against -55 dB.
     - critical
     - All three sources are cascoded alike from one VDD-referred cascode bias.
     - ``hand::psr_dc`` at every corner in ``make analysis``, compared at every corner with ``.ac`` of an ideal-amplifier core whose gain is the hand analysis's amplifier gain (tests/unit/analysis_sim.test). Row psr_dc is *planned*.
   * - R2
     - The first resistor estimate gave +980 to +1,060 ppm/C and VREF 0.81 V.
     - major
     - R1, R2 and R3 are derived by ``hand::size_core`` for zero TC at 42.5 C with every resistor built of drawn segments, and then rounded to whole rppd segments.
     - tests/unit/analysis_sim.test compares Tpeak and TC with a ``.dc temp`` sweep of an ideal-amplifier core whose resistors are chains of drawn segments.
   * - R3
     - One npn13G2 unit has a 10 % sigma of emitter area. With the TC code fixed at characterisation, TC fails on parts.
     - critical
     - Q1 is built from M units, and each part is trimmed at 27 C against VTC before the magnitude trim. ``hand::tc_trim`` shows the code covering every corner with 3 sigma of unit mismatch.
     - tests/unit/analysis_core.test (trim-covered), the code sweep in tests/unit/analysis_sim.test. Rows tc and tc_mc are *planned*.
   * - R4
     - The noise budget left out the three PMOS sources, which sit outside every chopper.
     - critical
     - The sources are an item of ``hand::noise_sum`` with their weights at VREF.
     - ``make analysis``. tests/unit/analysis_sim.test compares the sum of every item but the amplifier's with ``.noise`` of an ideal-amplifier core at tt and ss_cold_low. Row noise is *planned*.
   * - R5
     - The CI budget could not close at the plan's first counts.
     - critical
     - Runs are budgeted by counts, DC sweeps use ``alter`` without ``reset``, and expensive fault catches may be marked release.
     - Each closing note records the measured time of each item.
   * - R6
     - The chopper_crossed fault could not fail an untrimmed VREF row, because npn mismatch dominates that spread.
     - critical
     - The row was dropped. chopper_crossed points at tc_mc, and chopper_polarity at vref_trimmed.
     - Faults chopper_crossed and chopper_polarity are *planned*. The chopper bench (bench/bandgap/chopper.sp) shows both quads swapping on the schematic through row chopper_split (Bandgap schematic, Benches).
   * - R7
     - The trim bench read VREF_RAW while a tester reads VREF behind the filter.
     - major
     - The comparator reads VREF, and FAST bypasses the filter resistor during trim and start-up.
     - The trim bench is *planned*.
   * - R8
     - The layout checker read Magic's raw npn13G2 extraction, in which each emitter is a node of its own.
     - major
     - npn units are grouped by collector and base, and the emitter comes from the schematic.
     - tests/unit/checker.test: checker-kit-terminals and checker-kit-array run Magic on a 1:8 array of the kit's npn13G2 and find every dummy in place. The fault dummy_deleted is caught by ``make check-layout`` in ``signoff run signoff/primitives.toml``.
   * - R9
     - LVS merges series resistors and compares within 1 %, so one shorted segment of hundreds passes LVS.
     - major
     - Fault segment_shorted in the rppd_string primitive is caught by row rppd_taps, and the layout checker counts the segments of every chain against the schematic.
     - Covered. Row rppd_taps holds on the three rppd strings, and the fault segment_shorted (one R1 segment of rppd_string_16 shorted in the layout) fails it in ``signoff run signoff/primitives.toml``. With 2 um segments R1 has 72 segments, so one short in R1 (1.4 %) now fails LVS as well. A short in R2A, R2B or R3 stays within LVS's 1 %, and the fault segment_count (one R2A segment of rppd_string_bandgap shorted) fails ``make check-layout``.
   * - R10
     - Three benches needed series access inside the flat extracted netlist.
     - major
     - PG is drawn as two labelled pieces, the start-up leg has its own pin VDD_START, and trnoise sources sit drain to source.
     - The startup bench draws every leg current through VDD_START. The loop bench breaks the loop between the pins PG_AMP and PG with a voltage probe and a current probe, and needs nothing in series inside the block. The ripple bench is *planned*.
   * - R11
     - The supply-current figure left out the clock.
     - minor
     - The block buffers its phase lines from VDD. ``hand::supply_current`` estimates the buffers.
     - ``make analysis``. Row idd is *planned*.
   * - R12
     - The ripple budget used the residual offset where the full offset sets the ripple.
     - minor
     - ``hand::ripple`` takes the full 3 sigma offset of pair and load.
     - ``make analysis``. The ripple bench on Monte Carlo samples is *planned*.
   * - R13
     - Wording of the start-up leg and of a disabled Q2 unit's collector.
     - minor
     - ``hand::q2_units`` and the comparison decks keep a disabled unit's collector on node C.
     - tests/unit/analysis_sim.test (code sweep).

   * - R14
     - A chopped .tran needs about 75 points a clock period, so a trim of nine SAR steps and a start-up past 200 us overrun the CI budget by far.
     - critical
     - The budget is counted in clock periods measured on the extracted netlist. The SAR waits per bit from that bit's own step to a quarter LSB, the datasheet bounds the trim load's capacitance, and the slow ramp, the dip and the start-up samples run at one corner.
     - The wait per step and the least load are in the hand analysis (``hand::vref_load``). The CI budget page counts the budget again from the first chopped .tran on the block (140 points a period, 2.8 s a period), and finds that the trim bench cannot run its 40 samples as a chopped .tran. The start-up samples, the 1 ms ramp and the dip run at ss_cold_low only (rows startup_mc, startup_slow and startup_dip), and the start-up benches keep only VREF, VREF_RAW and the leg's current.
   * - R15
     - Fault chopper_crossed re-runs tc_mc, and each bandgap layout fault re-extracts about 4,000 devices, which together overrun the faults budget.
     - major
     - Each layout fault is priced at one extraction. chopper_crossed is caught on every run by the chopper bench's phase split, and its tc_mc entry is release = true.
     - The chopper bench runs at every corner in ``signoff run signoff/bandgap.toml`` (row chopper_split). The fault is *planned*.
   * - R16
     - A plain mirror load keeps its diode side in both phases, so the load's offset is never chopped. It costs about 8 ppm/C after trim, which breaks the TC budget.
     - major
     - The load's diode side alternates with the phase through a third quad. ``hand::load_error`` gives the unchopped figure and counts the chopped share as nil.
     - The TC budget in ``make report`` shows both figures. In schematic/bandgap.spice the output quad picks the load's diode side, and the chopper bench shows the injected load current moving VREF with opposite signs in the two phases (row chopper_split). The systematic offset from the two sides' VSD is not chopped, and the Bandgap schematic page gives its figure.
   * - R17
     - A start-up leg that sinks PG to VSS draws its current from VDD through the amplifier, so leg_na at VDD_START reads zero. Its leakage at 125 C is also an unchopped input error, up to 26 ppm/C for a 1 x 0.5 um sg13_lv_nmos.
     - major
     - The leg takes every current from VDD_START and injects into the core. Its off device is a 1 x 5 um sg13_lv_pmos, and ``hand::leg_error`` budgets its leakage at ff and 125 C as an unchopped error.
     - The TC budget in ``make report`` (0.1 ppm/C). In schematic/bandgap.spice the leg takes all its current from VDD_START (two 1 x 5 um pmos devices into node A and the amplifier's tail diode). The startup bench prints leg_na, a project row of at most 10 nA, and the schematic gives at most 1.32 nA (ff_hot_low).
   * - R18
     - A 3 sigma estimated from 40 samples has a standard error of about 11 %, so a Monte Carlo row whose max equals the hand figure fails a correct layout about half the time.
     - major
     - The max of such a row is the hand figure times 1.27, the 99 % bound of a 3 sigma estimated from 40 samples.
     - The mirror and pair Monte Carlo rows are *planned*.
   * - R19
     - The six levels of the trim tree and the FAST switch add about 11 kohm each to the 80 kohm tap, which doubles the trim's time constant and the least tester load.
     - minor
     - The switches' on-resistance from single-device runs enters the source resistance at VREF.
     - ``hand::vref_load`` takes ``hand::switch_resistance`` at ss_cold_low (12.5 kohm a gate, 166 kohm in all) in ``make report``. tests/unit/analysis_switch.test holds the switch figure to the device's gds.
   * - R20
     - The extracted netlist renumbers devices and splits each source into units, so the noise bench cannot print one device's density for the ripple bench.
     - minor
     - The densities come from a schematic run or from single-device decks.
     - The noise bench prints the output noise in each phase and no device's density. The ripple bench, which needs the densities, is *planned*.
   * - R21
     - Re-pointing one phase-2 path does not stop a quad swapping, so such a fault would not show.
     - minor
     - The fault chopper_crossed re-points both phase-2 paths of each quad.
     - The fault is *planned*.
   * - R22
     - The hand analysis and its comparison decks took each resistor for one long rppd, whose TC is the body's (+180 ppm/K). The string draws 2 x 1 um segments whose heads have their own TC (-950 ppm/K), so a segment falls by 58 ppm/K. A core built of segments as drawn peaked at 64 C instead of 41.8 C and missed the reported TC by up to 9 ppm/C. The comparison could not see this, because its deck made the same assumption.
     - major
     - ``hand::segment`` models body and heads with their own TCs, and the decks build every resistor from drawn segments. The segment was chosen again (2 x 2 um), R1, R2 and R3 were resized, and the TC budget now runs the single-temperature trim case by case. The worst case then no longer closed, so Q1 became 14 units, Q2 182 and each TC group 6 units.
     - tests/unit/analysis_sim.test holds ``hand::segment`` to ngspice at -40, 27 and 125 C within 0.05 % (a long-resistor TC misses by over 1 %), and compares Tpeak and TC with sweeps of the segment-built core at every corner. The trim cases are run in ngspice by ``make report``.

The schematic's benches now cover R14 to R21 as follows:

.. list-table::
   :header-rows: 1

   * - finding
     - bench on the schematic
     - still open
   * - R14
     - startup, startup_slow and startup_dip, with the samples, the slow ramp and the dip at ss_cold_low only
     - the trim and ripple benches, and the budget measured on the extracted netlist
   * - R15
     - chopper (row chopper_split at every corner)
     - the fault chopper_crossed and the layout faults
   * - R16
     - chopper (the load's diode side alternates with the phase)
     - the layout
   * - R17
     - startup (row leg_na at every corner)
     - the layout
   * - R18
     - none
     - the Monte Carlo rows of the mirror and pair primitives
   * - R19
     - none, the figure is the hand analysis's
     - the trim bench with the tester's load
   * - R20
     - none, the noise bench prints no device's density
     - the ripple bench
   * - R21
     - none
     - the fault chopper_crossed

Second review
-------------

A second reading of the plan and the specification raised five cases, and each of them held for the plan. For each case the table gives what goes wrong, the rule that the part must keep and the status of the work on it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - what goes wrong
     - rule the part must keep
     - status
   * - 1
     - At -40 C the npn units are still off when V(A) reaches 0.5 V, and R2A and R2B carry all the current. A mismatch of the core sources, which is not chopped, then decides the sign of the amplifier's input. bench/review/startup_low_state.tcl (ss hbt corner, ideal sources 0.2 % apart, one operating point per current) gives -0.14 to -0.94 mV at 0.5 to 3.5 uA and -0.52 mV at 4 uA (V(A) 0.557 V) with the wrong sign of mismatch, so the loop drives the current down and the core stays low. Above 5 uA the sign is right.
     - The start-up leg stays on until Q1 itself conducts. The startup bench runs at -40 C with the worst sign of source mismatch and offset, and t99 is the last entry into 1 % of the correct DC value of VREF, not of the run's own final value.
     - The leg in schematic/bandgap.spice stays on until V(B) - V(C) shows Q2's current (Bandgap schematic, Start-up). The startup bench's transient starts from the deck's nodeset, near the running state, so it does not show the block leaving the low state. From there the block settles at the four corners (t99 at most 46.5 us) and on 8 mismatch samples at ss_cold_low (t99 from 45.7 to 47.5 us). Project row startup_mc holds samples 1 to 4, which meet both signs. The core sources' own mismatch in those samples runs from -0.20 % to +0.73 %, so both signs are met (Bandgap schematic, Start-up at ss_cold_low, gives the run). The 1 ms ramp and the dip to 0.5 V are rows startup_slow and startup_dip at the same corner.
   * - 2
     - The trim engine keeps a bit while VREF is below its target, so it rounds the TC code down, while a trim emulated to the nearest code rounds to nearest. Rows tc and tc_mc would then pass on an emulation that the real engine does not reproduce.
     - VTC sits half a TC step above VREF at the default code, so the engine's rule rounds to nearest (``hand::tc_trim``, VTC in the hand analysis report). The temp bench follows trim_sar's exact decision rule, and tc_code_gap is a project row at every corner and sample.
     - Fixed in the hand analysis. The temp bench applies the engine's rule to VREF at all 8 codes and prints tc_code_gap, a project row of at most 0 codes. Its temperature sweeps do not yet converge at every corner, so miss:tests:review_tc_code_rounding stays listed until the row holds at all four.
   * - 3
     - trim_sar resets to the default codes at every power-up, so a trimmed part loses its trim, and nothing asserts FAST at power-up except the trim engine.
     - The block takes stored codes from the level above through a load input, used whenever no trim runs. FAST is asserted from power-up until the core has settled and released after it, and a power cycle after trim is tested.
     - trim_sar takes tc_stored and trim_stored after reset and whenever no trim has run, and holds FAST from reset for FAST_CYCLES (twice the startup bench's worst t99). The Icarus tests in ``make test`` cover a power cycle after a trim and a reset in the middle of one. The start-up benches hold FAST for the same count. No bench has run the engine on the bandgap yet, so miss:tests:review_trim_reload stays listed until the trim bench does.
   * - 4
     - With FAST closed, VREF is driven by the R3 tap (78 kohm) through the trim tree and the FAST switch, 166 kohm in all at ss_cold_low. A tester input of 10 Mohm pulls VREF 1.63 % low (``hand::vref_load``), and the engine trims that error in. A load capacitance of 100 pF raises the settling time constant to 26.5 us.
     - The datasheet gives the least load resistance (176 Mohm for a quarter LSB) and the largest load capacitance for trim and service. The trim bench carries the tester's load, and the SAR wait follows the time constant. ``hand::sar_waits`` gives trim_sar's wait for each bit at 100 pF (48 to 136 us), which the RTL's default parameters hold.
     - Figures in the hand analysis. The bench and datasheet are not built yet, listed as miss:tests:review_tester_load.
   * - 5
     - The TC trim takes a gain error of the output source (K) for a PTAT error, and the threshold part of K's error drifts with gm/ID, in the same sense. At the first source size (200 by 10 um) the two gave 11.5 and 6.2 ppm/C at 3 sigma and the TC budget did not close.
     - K's error and drift are budgeted from the kit's mismatch model and single-device runs (``hand::tc_trim``). Larger sources alone help little in weak inversion, so the design takes 400 by 10 um sources. With the resistors modelled as drawn, the single-temperature trim run case by case (R22) needed M = 14, N = 13 and TC groups of 6 units, which brings the TC after trim to the figure in the hand analysis report.
     - Fixed in the design numbers. Rows tc and tc_mc on the extracted bandgap will show it.
