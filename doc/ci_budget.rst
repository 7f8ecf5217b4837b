CI budget
=========

CI must end within 60 minutes on a machine of 2 cores, which is 120 core-minutes. The plan set its budget by counts before any chopped .tran had run on the block. This page counts it again from what the bandgap's schematic costs in ngspice. Every figure names the run that made it.

Cost of a simulation
--------------------

.. list-table::
   :header-rows: 1

   * - kind
     - cost
     - run
   * - operating point from a nodeset
     - 3 to 8 s
     - single operating points of the bandgap at each corner, outside the repository
   * - DC sweep, each further point
     - about 0.7 s
     - the temp bench's temperature sweeps at tt
   * - chopped .tran
     - 140 time points a clock period of 4 us, 20 ms a point, so 2.8 s a period
     - the start-up bench at tt and ss_cold_low (5,250 points in 150 us, ramp included)
   * - chopped .tran after start-up
     - about 34 ms a point
     - 400 us of VREF_RAW with the chopper running, Monte Carlo sample 1 at tt (4 min 28 s)

The plan took 75 points a period from the phase sources alone. On the block the count is 140, because every edge of the four phase lines forces its own time steps.

Items
-----

The measured items come from ``.ci/run`` on a fresh clone of beff790, which holds the start-up bench (963 s in all, 79 processor-minutes). The others are estimates from the costs above.

.. list-table::
   :header-rows: 1

   * - item
     - count
     - core-minutes
     - source
   * - make, make test, check-layout
     - 32 layouts, 1051 unit tests, 32 cells checked
     - about 8
     - measured
   * - primitives sign-off
     - 32 cells, 6 benches at 3 corners, 4 faults
     - about 12
     - measured (faults 142 s of wall time)
   * - bandgap temp bench
     - 4 corners and 40 samples, 62 points each
     - 48
     - measured (65 s a run)
   * - bandgap PSR, noise, chopper and start-up benches
     - 4 corners each
     - 8
     - measured (8, 11, 17 and 60 to 100 s a run)
   * - start-up samples, 1 ms ramp and dip, at ss_cold_low
     - 8 samples of 150 us, a window of 1.2 ms, a window of 300 us
     - 14 + 14 + 4
     - estimate, 2.8 s a period
   * - ripple bench
     - 4 corners, a window of 100 periods each
     - 19
     - estimate
   * - trim bench, chopped SAR in .tran
     - 40 samples of nine steps of 185 us
     - about 780
     - estimate, 2.8 s a period
   * - bandgap layout faults
     - 2 extractions
     - 6
     - the plan's figure

Where the count cannot hold
---------------------------

The items that run now take about 76 core-minutes. The start-up variants and the ripple bench bring the count to about 127, just over the 120 of a 2-core machine.

The trim bench cannot run as planned. A SAR in .tran with the chopper running costs about 19 core-minutes a sample, so 40 samples would take about 13 core-hours (780 core-minutes). The rows vref_trimmed_mc and trim_vs_sweep need the 40 samples, so their trim is to be emulated in DC, as the temp bench already does for the TC code. The held-phase mean sat 0.22 mV from the chopped average on the one sample compared, which is 0.04 % of VREF against the 0.5 % row. A chopped SAR in .tran with trim_sar in d_cosim then runs on one sample at tt outside CI, before a release, and its figures go into the release notes. The fault sar_bits_reversed is caught on every run by the Icarus test, so that run does not carry its catch.

The 40 samples of the temp bench are the largest item that runs now. The temp bench's table and sweeps can share a sweep when the phase and the code come from one control source, which would save three of its six fresh operating points.
