Bandgap schematic
=================

The bandgap is a transistor-level netlist built only from the primitive cells. ``tclsh schematic/bandgap.tcl`` types it out into schematic/bandgap.spice, which includes each primitive's own netlist and holds no ideal element. Its design numbers are those of the hand analysis report. ``signoff run signoff/bandgap.toml`` judges it on the schematic until its layout exists.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - cells
     - notes
   * - core
     - npn_array_14x182, rppd_string_bandgap, pmos_mirror_bandgap
     - Q1 (14 units) on node A, Q2 (182 units, seven switched groups of 6) on node C, R1 from B to C, R2A and R2B to VSS, and the three cascoded sources. The output source drives the top of R3 (R3_297).
   * - bias
     - pmos_mirror_1x2x4, three nmos_pair_10x10, switch_row_pmos_bias
     - Copies of the core current on PG. Two units (about 1.9 uA) feed the amplifier's tail mirror, one unit (about 1 uA) the cascode bias, whose diode (1 x 4 um) sets every main source at about 0.21 V of VSD, and four units the start-up sense.
   * - amplifier
     - chopper_quad_input, nmos_pair_40x10, pmos_mirror_2x40, chopper_quad_output, three mim_array_2x2
     - The input quad swaps A and B at the pair's gates. The output quad sits on the load's drains and picks which of them is the diode (LG) and which drives PG_AMP, so the load's diode side alternates with the phase. An output quad between the pair and a fixed mirror, followed by a third quad on the load, would connect each pair device to the same load device in both phases, which is what this single quad does. The capacitors (1.9 pF) sit from PG to VDD.
   * - phase buffers
     - switch_row_inv_4
     - Each internal phase line is driven from its complement's pin. A second switch_row_inv_4 makes FAST_N.
   * - TC code
     - switch_row_nmos_14, twice
     - Each switched group's base goes to node C when enabled and to VSS when not. The second row holds seven switches off from node A to VSS (see below).
   * - magnitude trim
     - 16 switch_row_tgate_8
     - A binary tree of 126 transmission gates from taps R3_234 to R3_297 to VREF_RAW. Code c selects tap R3_(234 + c). The 127th gate is the FAST bypass and the 128th is a spare held open.
   * - filter
     - rppd_string_filter, mim_array_8x8
     - 250 kohm and 60 pF from VREF_RAW to VREF.
   * - start-up
     - nmos_pair_40x10, pmos_mirror_1x2x4, switch_row_nmos_20, switch_row_pmos_leg
     - See below.

Pins
----

The pins follow the plan. A bus bit is a pin of its own: TC_EN1 to TC_EN7 stand for TC_EN[1] to TC_EN[7], and TRIM0 to TRIM5 for TRIM[0] to TRIM[5], with their complements TC_EN_N and TRIM_N.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - VDD, VSS
     - supply and the one substrate ground
   * - VDD_START
     - supply of the start-up leg, joined to VDD by the level above
   * - VREF
     - filtered reference, unbuffered. The filter's 250 kohm, the trim tree and the selected tap's resistance lie in series with it, so it may drive only a load that draws no DC current, such as a MOS gate.
   * - VREF_RAW
     - the selected tap
   * - PG_AMP, PG
     - amplifier output and the sources' gates, joined by the level above
   * - PHI1, PHI1_N, PHI2, PHI2_N
     - chopper phases
   * - FAST
     - closes the filter bypass
   * - TC_EN1 to TC_EN7, TC_EN_N1 to TC_EN_N7
     - thermometer enables of the TC code
   * - TRIM0 to TRIM5, TRIM_N0 to TRIM_N5
     - magnitude code

Start-up
--------

The core has a state with no current and a low state in which the sources carry a few uA while Q1 and Q2 are still off (second review, case 1). The leg feeds node A and the amplifier's tail diode from VDD_START through two 1 x 5 um pmos devices, until Q2's current shows across R1. A comparator (an nmos_pair_40x10 with its gates on B and C, and a 2:1 pmos mirror load) turns the leg off once V(B) - V(C) is large enough that half of the B side's current exceeds the C side's, about 25 to 40 mV, while the running core holds about 50 to 77 mV across R1. In the low state V(B) equals V(C), so the leg stays on. With no current at all the comparator has no tail, and a chain of twenty 0.5 x 10 um nmos devices with their gates at VDD pulls the sense node low, which turns the leg on. Once the core runs, the leg's gate is at VDD and at tt and 27 C the leg carries 6 pA.

While rst_n is low, chopper_clock holds both phases low and every quad switch is open, so the core starts only once chopper_clock leaves reset, and its start-up time is counted from the release of reset. The start-up row (at most 200 us on a 10 us ramp) holds only while the level above releases its power-on reset early enough that the release plus the start-up time stays within 200 us of the start of the supply ramp. The startup bench runs the clock from the start of the ramp, as if reset were released there, and counts t99 from the same instant.

Leakage
-------

At 125 C the lv nmos switches leak about 8 nA each at tt and 28 nA at ff with VGS at zero. Seven TC switches always sit off between node C and VSS, whatever the code, and their leakage acts like extra Q2 current. At tt this raised VREF at 125 C by 1.8 mV. A second switch_row_nmos_14 holds seven like switches off between node A and VSS, so that the same current leaves node A, and Q1 and Q2 keep their ratio. With it, VREF at 125 C came down from 0.60448 V to 0.60222 V in a ngspice sweep of the schematic at tt, code 4 and 32, phase 1.

The trim tree is the second source. Every pmos of its 128 gates has a p+ junction to its n-well at VDD, which leaks about 62 pA into the tap nodes at 125 C, about 16 nA in all. The current flows down R3 and raises VREF by about 1.2 mV at 125 C at tt. The hand analysis's term for the tree (``hand::tree_leak_error``, 1.3 ppm/C) counts only the three switch sides on the selected path and is too small, because every tap's gate leaks into the string. This is open.

The amplifier has a systematic offset of about -0.18 mV at tt (V(A) - V(B)), the same in both phases, because the diode side and the output side sit at different VSD. The output quad swaps which devices form each side, so device mismatch is chopped, but the VSD difference is not. The amplifier's tail was taken down to about 1.9 uA, so that the load's current density comes near the sources' and the two VSD nearly agree, which brought the offset from -1.09 mV to -0.18 mV.

Benches
-------

The benches under bench/bandgap are typed out by ``tclsh bench/bandgap/write.tcl`` and share one harness. Three control sources set the phase and the two codes through behavioural lines whose high level is VDD, so a DC sweep over them carries each point on from the last. The DC and AC benches hold the chopper and print the mean of the two phases as the chopped figure.

Each deck starts its operating points from a nodeset near the running state, and sets ``.options klu rshunt=1e12`` (the noise bench leaves out KLU, under which ngspice runs no noise analysis). From scratch the solver failed at ss_cold_low and fell back on a pseudo-transient whose filter had not settled, which left VREF near 0.16 V. Started with node A at 0.65 V it did the same, and started at 0.72 V it converged at all four corners. The temperature sweeps start at 25 C, where the solver starts best, and step 5 C on the cold side, because a step of 13 C from -27 C to -40 C at ss_cold_low ended in the same unsettled state. The shunts moved VREF by -71 uV (0.012 %) at tt.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - temp
     - VREF at all 8 TC codes in each phase at 27 C, the trim engine's rule against VTC (0.6025 V, from the hand analysis), the code nearest the zero-TC value (half a mean step below VTC), the magnitude rule on the tap ratios, then sweeps from 25 C down to -40 C and up to 125 C in each phase
     - tc_ppm, vref_27, tc_code, tc_code_gap, trim_code, idd_25_ua
   * - psr
     - .ac on VDD from 1 Hz to 1 MHz in each phase
     - psr_dc_db (mean of the phases at 1 Hz), psr_1mhz_db (each phase)
   * - noise
     - .noise from 100 Hz to 100 kHz in each phase
     - vn_uvrms (each phase)
   * - chopper
     - 20 nA injected at the load's XA node in each phase
     - shift_phase1_uv, shift_phase2_uv, split_ratio
   * - startup
     - the DC value of VREF in the held phases at codes 4 and 32, then a .tran on a 10 us supply ramp with the chopper running at 250 kHz (125 ns between the phases, one cycle of chopper_clock's 8 MHz master clock) and FAST closed until 113.25 us after the ramp ends (trim_sar's FAST_CYCLES), in a window that ends 20 us after FAST opens. The .tran uses uic, and ngspice then takes the deck's nodeset as the starting voltage of each node, so the core starts near the running state and not from zero. startup_slow and startup_dip start the same way. These benches therefore do not show the block leaving its zero-current or low state at power-up.
     - t99_us (the last entry into 1 % of the DC value), leg_na (the current into VDD_START over the last 10 us), vref_dc
   * - startup_slow
     - the same on a 1 ms supply ramp. Both phases stay low until the ramp ends, as chopper_clock holds them while the level above's power-on reset is asserted, and the clock and FAST's hold start there
     - t99_after_ramp_us (the last entry of VREF into 1 % of the DC value, counted from the end of the ramp, 0 when VREF settled before it), vref_dc
   * - startup_dip
     - the same on the 10 us ramp, then 30 us after FAST opens a fall of the supply to 0.5 V in 1 us, 20 us at 0.5 V and a rise in 10 us, and a window of 150 us after the rise
     - t99_after_dip_us (the last entry of VREF_RAW into 1 % of the DC value, counted from the end of the rise), vref_dc
   * - loop
     - .ac from 1 Hz to 100 MHz in each phase, once with the voltage probe Vloop driven and once with a current probe into PG
     - gain_db (at 1 Hz), ugf_khz, pm_deg (each phase)

The project rows are tc_code_gap (at most 0 codes), chopper_split (the ratio of the two shifts between -2 and -0.5, where a quad that does not swap gives +1) and leg_na (at most 10 nA). Three more rows hold the start-up at ss_cold_low only, where the leg is weakest and the npn units turn on last. They are startup_mc (t99_us on mismatch samples 1 to 4), startup_slow and startup_dip, each at most 200 us.

In the dip bench FAST stays open, as it does when the dip is too short for the power-on reset of the level above. The filter's time constant is about 15 ms, so in the window VREF falls by about 1 % at most, even when the core does not restart. The bench therefore judges VREF_RAW, where the core's own restart shows.

Every DC solution that a bench reads must be the running state. VREF must lie within 60 mV of 0.600 V at every point, and VREF_RAW within 1 mV of VREF, or the run stops with a line that names the solution. A solver that gives up falls back on a pseudo-transient, which can leave the filter unsettled or the core without current, and at the crossing sf_cold_low such a point once gave a PSR of -21.7 dB that looked like a figure. An analysis that aborts leaves no VREF, and that stops the run too.

The start-up bench checks its DC reference. In a true DC solution VREF equals VREF_RAW, because the filter carries no current, so a reference that differs by more than 1 mV is solved again from two other starts of node A, and the run stops if none converges.

The magnitude step of the temp bench does not run the circuit at each trial code. It takes the chopped VREF at magnitude code 32 and the tap ratio (234 + m) / 266, because the tree carries no current but leakage, and applies the engine's rule to those values. TC in ppm/C does not depend on the magnitude code, so the temperature sweeps keep code 32. The trim bench will run the engine itself.

The loop bench measures the loop gain T at the break between PG_AMP and PG without opening the DC loop. The control combines its two runs in each phase by Middlebrook's double injection (Measurement of loop gain in feedback systems). T is positive at low frequency for negative feedback, and the phase margin is 180 deg plus the phase of T where |T| falls through 1. The unity-gain frequency is interpolated in log frequency between the two points around the crossing. When |T| does not fall through 1 below 100 MHz, or T at 1 Hz has no positive real part, the bench prints a line that says so and no pm_deg, so the row fails. A single voltage injection is not enough at this node, because the amplifier's output is a high impedance and PG carries about 72 pF of gate and MIM capacitance.

The loop figures below come from ``signoff sim signoff/bandgap.toml loop --corner CORNER --schematic``, run for each corner in turn with the loop deck as committed here (14 to 26 s a corner). The two phases agree to every printed digit, because without mismatch each phase is the mirror image of the other.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold_low
     - ff_hot_low
     - fs_high
     - limit
   * - gain_db, phase 1 and 2
     - 40.62
     - 42.41
     - 36.88
     - 41.37
     -
   * - ugf_khz, phase 1 and 2
     - 136.2
     - 186.5
     - 90.0
     - 145.8
     -
   * - pm_deg, phase 1 and 2
     - 72.7
     - 68.0
     - 76.8
     - 72.6
     - 45 (stretch)

At tt in phase 1 a scratch deck outside the repository opened the loop with a 1e12 H inductor from PG_AMP to PG and ran twice, once driving PG through a 1 F capacitor with PG_AMP open and once with a current into PG and PG_AMP shorted to ground by 1 F. Combined as 1/T = 1/T_open + 1/T_short, these runs gave 40.62 dB, 136.23 kHz and 72.75 deg, which agree with the loop bench at tt to five significant digits.
On its own, the open run never fell through unity below 100 MHz, and the shorted run gave 136.35 kHz and 72.24 deg but 63.6 dB at 1 Hz.

A hand estimate at tt puts the unity-gain frequency at 142 kHz. It takes the pair's gm of 25.7 uS a side times the core's gain of 2.49 from PG to the amplifier's input, over 2 pi times the 71.6 pF at PG (30 source units of 2.30 pF, 7 bias units of 0.11 pF and three mim_array_2x2 of 0.63 pF), with each gm and gate capacitance read from the ngspice operating point. From the same operating point the DC loop gain comes out at 41.2 dB (40.6 dB from the bench), and the pair's output conductance sets it (0.53 uS a side, against 0.027 uS for the load).

The ripple and trim benches are named in signoff/bandgap.toml and not written yet.

Figures on the schematic
------------------------

These figures come from one run of ``signoff run signoff/bandgap.toml`` on the schematic with the benches as committed here (4 min 52 s wall on 8 processors, 37 min of processor time). The same run in .ci/run on a fresh clone took 431 s for the spec check. The temp bench took about 65 s a run, the chopper bench 17 s, the noise bench 11 s and the PSR bench 8 s.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold_low
     - ff_hot_low
     - fs_high
     - limit
   * - tc_ppm after trim
     - 16.4
     - 18.2
     - 16.5
     - 6.1
     - 40 (stretch 15)
   * - tc_code
     - 4
     - 3
     - 4
     - 2
     -
   * - tc_code_gap
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_code
     - 31
     - 31
     - 32
     - 32
     -
   * - vref_27 (V)
     - 0.59918
     - 0.59881
     - 0.59903
     - 0.59980
     -
   * - idd_25_ua
     - 37.1
     - 33.8
     - 40.7
     - 40.8
     -
   * - psr_dc_db
     - -61.2
     - -69.1
     - -55.6
     - -72.5
     - -55
   * - psr_1mhz_db
     - -53.9
     - -56.1
     - -53.0
     - -52.3
     - -30 (stretch)
   * - vn_uvrms, each phase
     - 44.9
     - 40.0
     - 52.8
     - 46.8
     - 60
   * - chopper shifts, phase 1 and 2 (uV)
     - +3642, -3805
     - +3154, -3296
     - +4457, -4671
     - +3302, -3437
     -
   * - split_ratio
     - -1.045
     - -1.045
     - -1.048
     - -1.041
     - -2 to -0.5
   * - t99_us (startup bench at commit bce7c66, a separate ``signoff sim`` run, from the deck's nodeset)
     - 34.1
     - 46.5
     - 27.5
     - 27.5
     - 200
   * - leg_na (the same run)
     - 0.010
     - 0.0004
     - 1.32
     - 0.012
     - 10

On 40 Monte Carlo samples at tt, 35 gave TC after trim from 6.3 to 33.4 ppm/C. On the other 5 the first operating point of the TC sweep failed to converge, so they gave no value. Of the 38 samples whose TC sweep converged, 36 had a tc_code_gap of 0 and 2 a gap of 1.

Start-up at ss_cold_low
-----------------------

The start-up rows on samples, on the slow ramp and after the dip run at ss_cold_low only. The table's figures come from ``signoff sim signoff/bandgap.toml startup --schematic`` on the startup deck of commit bce7c66 (FAST held for 113.25 us after the ramp, 125 ns between the phases, a window that ends 50 us after FAST opens), which ran the four corners and 8 samples in 5 min of wall time and 25.5 min of processor time. Row startup_mc now holds samples 1 to 4 only, to save CI time, because they already meet both signs. The deck committed here ends its window 20 us after FAST opens, and the same command on it gave the same t99 for the four corners and samples 1 to 4 (12.9 min of processor time for the 8 runs). The source mismatch column comes from a separate operating point of each sample in phase 1, outside the repository, with a 0 V source in series with each of the main sources XA_10 and XB_11 of pmos_mirror_bandgap (the sample's own deck and seed otherwise). It gives (I(A) - I(B)) / I(B). The same operating point without mismatch gives 0.00001 %.

.. list-table::
   :header-rows: 1

   * - run
     - source mismatch
     - vref_dc (V)
     - t99_us
     - leg_na
   * - no mismatch
     - 0.00 %
     - 0.60313
     - 46.5
     - 0.0004
   * - sample 1
     - +0.02 %
     - 0.60329
     - 47.3
     - 0.004
   * - sample 2
     - +0.67 %
     - 0.60291
     - 46.5
     - 0.010
   * - sample 3
     - -0.20 %
     - 0.60725
     - 46.8
     - 0.0002
   * - sample 4
     - +0.73 %
     - 0.60237
     - 47.1
     - 0.007
   * - sample 5
     - +0.05 %
     - 0.59930
     - 46.3
     - 0.008
   * - sample 6
     - +0.26 %
     - 0.60103
     - 45.7
     - 0.005
   * - sample 7
     - +0.07 %
     - 0.60083
     - 46.0
     - 0.007
   * - sample 8
     - +0.13 %
     - 0.60411
     - 47.5
     - 0.006

These transients start from the deck's nodeset, near the running state (Benches). Every sample, with source mismatch of either sign, settles from there, but the runs do not show any sample leaving the zero-current or low state. Sample 3 has the sign and about the size (0.2 %) that the second review found able to hold the core low, and it settles in 46.8 us.

After the dip to 0.5 V, VREF_RAW is back within 1 % of its DC value 33.9 us after the supply has returned (``signoff sim signoff/bandgap.toml startup_dip --schematic`` at commit bce7c66, and again on the deck committed here in 3.5 min of processor time). On the 1 ms ramp, VREF is within 1 % of its DC value 43.4 us after the ramp ends (``signoff sim signoff/bandgap.toml startup_slow --schematic`` at commit bce7c66, and again on the deck committed here in 5.7 min of processor time). An earlier deck held phase 1 through the ramp and released FAST 30 us after it (commit 371057b), and there VREF was within 1 % 11 us before the ramp ended. The first deck of this bench ran the clock through the ramp and kept every node (commit 1fac06a). It used 3.8 GB and did not end within signoff's 30 minutes, which is why the start-up benches keep only the vectors they read. The clock running through the ramp has not been run again since.

The psr, temp and startup benches were also run once at the crossings of these corners, outside the gate. Their figures and failing cases are in Bandgap at the corner crossings.

Chopped average against the held phases
---------------------------------------

The DC and AC benches take the mean of the two held phases for the chopped figure. This was compared once with a .tran of 400 us with the chopper running at 250 kHz (20 ns between the phases at each edge), on Monte Carlo sample 1 at tt with codes 4 and 32, in a deck outside the repository built from the temp bench's netlist. The held phases gave VREF_RAW of 0.600409 V and 0.602009 V, so a mean of 0.601209 V. The .tran gave an average of 0.601432 V from 100 to 200 us and 0.601433 V from 300 to 400 us. The running chopper therefore sits 0.22 mV (0.037 %) above the held-phase mean. The same run with 125 ns between the phases, as chopper_clock makes them at 8 MHz, gave 0.601392 V from 100 to 200 us and 0.601393 V from 300 to 400 us, 0.18 mV (0.031 %) above the mean, with 14,143 time points in 4 min (141 a clock period). This residual is what the switching itself leaves, and the trim at 27 C removes it. Its drift over temperature has not been measured. The run took 4 min 28 s on one processor, about 34 ms a time point. An earlier run whose phases met with no gap at one edge came out 0.27 mV above the mean, and a start-up run whose phases overlapped by 19 ns came out 4.5 mV high, so the gap between the phases matters.

Against the hand analysis
-------------------------

.. list-table::
   :header-rows: 1

   * - figure at tt
     - hand analysis
     - bench
     - which is right
   * - VREF at codes 4 and 32
     - 0.6006 V
     - 0.6014 V (a sweep of phase 1 and 2 at tt)
     - Both. The amplifier's systematic offset of -0.18 mV times the core's gain of 4.79 gives the 0.85 mV.
   * - TC untrimmed (the trim keeps code 4 at tt)
     - 8.3 ppm/C
     - 16.4 ppm/C
     - The bench. The hand analysis takes only the selected path's three switch sides for the tree's leakage, and every one of the tree's 128 pmos junctions leaks into the string. Without the tree VREF at 125 C came out 1.2 mV lower.
   * - PSR at DC
     - -91.5 dB
     - -61.2 dB
     - The bench. A step of 20 mV on VDD moved the amplifier's offset by 4.8 uV, which is 23 uV at VREF, because the bias copies that set its tail and the cascode gate are not cascoded. The hand analysis takes the amplifier's offset as fixed.
   * - noise
     - 42.8 uVrms
     - 44.9 uVrms
     - They agree within 5 %.
   * - supply current
     - 32.6 uA
     - 37.1 uA at 25 C
     - Both. The hand budget has 5 uA each for the tail and the bias, and the netlist draws about 1.9 uA for the tail, 1 uA for the cascode bias, about 3.9 uA for the start-up sense and up to 0.5 uA in its pull-down chain.
