Design review findings
======================

The plan was reviewed once before any design work. This table keeps each finding, the fix that the project carries, and the test or run that covers it. A finding marked *planned* names a test or run that does not exist yet, and its part is still on signoff/pending.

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
     - ``hand::psr_dc`` at every corner in ``make analysis``, compared with ``.ac`` in tests/unit/analysis_sim.test. Row psr_dc is *planned*.
   * - R2
     - The first resistor estimate gave +980 to +1,060 ppm/C and VREF 0.81 V.
     - major
     - R1, R2 and R3 are derived by ``hand::size_core`` for zero TC at 42.5 C and then rounded to whole rppd segments.
     - tests/unit/analysis_sim.test compares Tpeak and TC with a ``.dc temp`` sweep of an ideal-amplifier core.
   * - R3
     - One npn13G2 unit has a 10 % sigma of emitter area. With the TC code fixed at characterisation, TC fails on parts.
     - critical
     - Q1 is built from M units, and each part is trimmed at 27 C against VTC before the magnitude trim. ``hand::tc_trim`` shows the code covering every corner with 3 sigma of unit mismatch.
     - tests/unit/analysis_core.test (trim-covered), the code sweep in tests/unit/analysis_sim.test. Rows tc and tc_mc are *planned*.
   * - R4
     - The noise budget left out the three PMOS sources, which sit outside every chopper.
     - critical
     - The sources are an item of ``hand::noise_sum`` with their weights at VREF.
     - ``make analysis``, compared with ``.noise`` in tests/unit/analysis_sim.test. Row noise is *planned*.
   * - R5
     - The CI budget could not close at the plan's first counts.
     - critical
     - Runs are budgeted by counts, DC sweeps use ``alter`` without ``reset``, and expensive fault catches may be marked release.
     - Each closing note records the measured time of each item.
   * - R6
     - The chopper_crossed fault could not fail an untrimmed VREF row, because npn mismatch dominates that spread.
     - critical
     - The row was dropped. chopper_crossed points at tc_mc, and chopper_polarity at vref_trimmed.
     - Faults chopper_crossed and chopper_polarity are *planned*.
   * - R7
     - The trim bench read VREF_RAW while a tester reads VREF behind the filter.
     - major
     - The comparator reads VREF, and FAST bypasses the filter resistor during trim and start-up.
     - The trim bench is *planned*.
   * - R8
     - The layout checker read Magic's raw npn13G2 extraction, in which each emitter is a node of its own.
     - major
     - npn units are grouped by collector and base, and the emitter comes from the schematic.
     - The checker's test on a clean array of the kit's cell and the fault dummy_deleted are *planned*.
   * - R9
     - LVS merges series resistors and compares within 1 %, so one shorted segment of hundreds passes LVS.
     - major
     - Fault segment_shorted in the rppd_string primitive is caught by row rppd_taps. The weakness at bandgap level stays listed until the checker counts segments.
     - Row rppd_taps and the fault are *planned*. Pending row todo:check:segment_count.
   * - R10
     - Three benches needed series access inside the flat extracted netlist.
     - major
     - PG is drawn as two labelled pieces, the start-up leg has its own pin VDD_START, and trnoise sources sit drain to source.
     - Benches loop, startup and ripple are *planned*.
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
