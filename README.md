# bedtrim

bedtrim is a library of matched-layout primitives for the IHP SG13G2 process and of the blocks built from them. The first block is a trimmed, chopper-stabilised current-mode bandgap with a 0.600 V reference for supplies from 1.14 to 1.32 V. A voltage-to-current converter, a PTAT temperature detector and a chopper instrumentation amplifier follow.

Magic Tcl generators under tcl/ draw the layouts, and each primitive is signed off for DRC, LVS and extraction at three sizes. The primitives drawn so far are the npn13G2 common-centroid array, the substrate guard ring, the cap_cmim array and the segmented rppd string. The bandgap's design numbers come from a hand analysis in Tcl (analysis/), which is checked against ngspice.

## Cell families

Each primitive cell belongs to a family. The family's generator draws the layout from the cell's recipe, and its netlist writer types out the schematic from the same recipe. A family with a bench has a specification row in signoff/primitives.limits.toml. The other families are held by DRC, LVS and extraction alone.

| family | generator (tcl/) | recipe (layout/cells.tcl) | netlist writer (schematic/netlist.tcl) | bench (bench/primitives/) | sign-off row |
|---|---|---|---|---|---|
| npn_array | `bedtrim::npn_array` in npn_array.tcl | `npn_array M N SWITCHED` | `npn_array_netlist` | npn_array.sp, bench npn | npn_ratio |
| guard_ring | `bedtrim::guard_ring` in guard_ring.tcl | `guard_ring WIDTH HEIGHT ?ntap?` | `guard_ring_netlist` | none | none |
| pmos_mirror | `bedtrim::pmos_mirror` in pmos_mirror.tcl, rows by mos_array.tcl | `pmos_mirror MAIN ?CASCODE?`, each `{SIZE COUNTS ROWS}` | `pmos_mirror_netlist` | pmos_mirror.sp, bench mirror | mirror_ratio, mirror_mc |
| nmos_pair | `bedtrim::nmos_pair` in nmos_pair.tcl, rows by mos_array.tcl | `nmos_pair SIZE UNITS ROWS` | `nmos_pair_netlist` | nmos_pair.sp, bench pair | pair_offset, pair_mc |
| chopper_quad | `bedtrim::chopper_quad` in chopper_quad.tcl, rows by mos_array.tcl | `chopper_quad SIZE` | `chopper_quad_netlist` | chopper_quad.sp (written by chopper_quad.tcl), bench quad | quad_r, quad_c, quad_q |
| switch_row | `bedtrim::switch_row` in switch_row.tcl, rows by mos_array.tcl | `switch_row KIND COUNT SIZE` | `switch_row_netlist` | switch_row.sp, bench switch | none, figures only |
| mim_array | `bedtrim::mim_array` in mim_array.tcl | `mim_array ROWS COLUMNS SIDE` | `mim_array_netlist` | none | none |
| rppd_string | `bedtrim::rppd_string` in rppd_string.tcl | `rppd_string GROUPS TAPS ?SIZE?` | `rppd_string_netlist` | rppd_string.sp (written by rppd_string.tcl), bench rppd | rppd_taps |

## Primitives

| cell | contents | ports |
|---|---|---|
| npn_array_1x8 | 1 Q1 and 8 Q2 units on a 3 x 3 core, 16 dummies | C1 B1 C2 B2 E VSS |
| npn_array_4x32 | 4 Q1 and 32 Q2 units on a 6 x 6 core, 28 dummies | C1 B1 C2 B2 E VSS |
| npn_array_9x72 | 9 Q1 and 72 Q2 units on a 9 x 9 core, of which 7 switched pairs, 40 dummies | C1 B1 C2 B2 BS1 to BS7 E VSS |
| npn_array_14x182 | the bandgap's array, 14 Q1 and 182 Q2 units on a 14 x 14 core, of which 7 switched groups of 6 units, 60 dummies | C1 B1 C2 B2 BS1 to BS7 E VSS |
| guard_ring_10x10 | a ptap ring around a 10 um square holding one npn13G2 | C B E VSS |
| guard_ring_20x20 | the same around a 20 um square | C B E VSS |
| guard_ring_30x30 | the same around a 30 um square | C B E VSS |
| guard_ring_ntap_10x10 | an ntap ring in its n-well around a 10 um square holding one sg13_lv_pmos of 4/1 um | S D G VDD |
| guard_ring_ntap_20x20 | the same around a 20 um square | S D G VDD |
| guard_ring_ntap_30x30 | the same around a 30 um square | S D G VDD |
| pmos_mirror_bandgap | the bandgap's three sources (A, B, O), each 10 units of 40/10 um on 5 rows and 4 cascodes of 12.5/1 um on 2 rows, in an ntap ring | VDD SA DA SB DB SO DO PC PG |
| pmos_mirror_2x40 | the amplifier's load, two branches of 2 units of 20/10 um on one row, no cascode | VDD DA DB PG |
| pmos_mirror_1x2x4 | branches of 1, 2 and 4 units of 10/2 um on one row (C B C A C B C) | VDD DC DB DA PG |
| nmos_pair_40x10 | the amplifier's pair, 4 units of 10/10 um a side on 2 rows (ABBA, BAAB), in a ptap ring | VSS TAIL DA DB GA GB |
| nmos_pair_10x10 | a pair at the tail's size, 2 units of 5/10 um a side on one row | VSS TAIL DA DB GA GB |
| nmos_pair_160x10 | a larger pair for the instrumentation amplifier, 8 units of 20/10 um a side on 4 rows | VSS TAIL DA DB GA GB |
| chopper_quad_input | the bandgap's input quad, four transmission-gate paths of two 1/0.5 um units each type, in a ptap ring | PHI1 OUT1 PHI1_N IN1 VSS IN2 VDD PHI2 OUT2 PHI2_N |
| chopper_quad_output | the output quad at the amplifier's load, units of 2/0.5 um | the same |
| chopper_quad_large | a quad for the instrumentation amplifier, units of three 4/0.5 um fingers | the same |
| switch_row_tgate_8 | eight transmission gates of 1/0.5 um, the slice that the trim tree is built from | VSS A1 B1 to A8 B8 S1 to S8 VDD S1_N to S8_N |
| switch_row_nmos_14 | fourteen nmos switches of 1/0.5 um, the unit enables of the TC code | VSS A1 B1 to A14 B14 S1 to S14 |
| switch_row_inv_4 | four inverters of 1/0.5 um a type (two fingers of 0.5 um), the phase buffers | VSS OUT1 to OUT4 IN1 to IN4 VDD |
| switch_row_pmos_leg | the bandgap's start-up leg, two pmos of 1/5 um (into node A and into the tail diode), in an ntap ring | VDD A1 B1 A2 B2 S1 S2 |
| switch_row_pmos_bias | the diode that sets the bandgap's cascode gate bias, one pmos of 1/4 um, in an ntap ring | VDD A1 B1 S1 |
| switch_row_nmos_20 | twenty nmos of 0.5/10 um, which the bandgap chains in series with their gates at VDD as the start-up sense node's weak pull-down | VSS A1 B1 to A20 B20 S1 to S20 |
| mim_array_2x2 | 4 cap_cmim units of 10 um, 0.63 pF | TOP BOT |
| mim_array_4x4 | 16 units of 20 um, 9.8 pF | TOP BOT |
| mim_array_8x8 | 64 units of 24.75 um, 60 pF (the bandgap's filter) | TOP BOT |
| rppd_string_16 | R1 of 8 and R3 of 24 segments, 16 taps, on 6 rows of 8 sites, 16 dummies | R1_0 R1_8 R3_0 R3_9 to R3_24 VSS |
| rppd_string_64 | R1 of 16, R2A of 40 and R3 of 97 segments, 64 taps, on 11 rows of 17 sites, 34 dummies | R1_0 R1_16 R2A_0 R2A_40 R3_0 R3_34 to R3_97 VSS |
| rppd_string_bandgap | the bandgap's R1 (72), R2A and R2B (462 each) and R3 (297) segments, 64 taps, on 33 rows of 43 sites, 126 dummies | R1_0 R1_72 R2A_0 R2A_462 R2B_0 R2B_462 R3_0 R3_234 to R3_297 VSS |
| rppd_string_filter | the bandgap's output filter resistor, F of 217 segments of 0.5 x 2 um, no taps, on 9 rows of 27 sites, 26 dummies | F_0 F_217 VSS |

### npn arrays

In an npn array the centroid of each group lies on the array's centre. Contacted substrate taps run between each pair of rows and join the guard ring, which keeps every collector within a few um of a tie (rule LU.b). The units of a switched group share the collector C2 of Q2 and have a base of their own (BS1 and so on), so the TC code can take them out of Q2 in mirror pairs. Dummies have all their terminals on VSS, which is also the guard ring that encloses the array.

The unit device is the kit's npn13G2 cell, which the build reads from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds. It is never copied into the repository.

### Guard rings

A guard ring cell holds one npn13G2 unit in a ptap ring, so that LVS sees the ring tie the device's substrate. An ntap guard ring cell holds one sg13_lv_pmos in an n-well, which the ring ties to VDD.

### MOS mirrors and pairs

A MOS cell is drawn from units of the kit's Magic generator, each with an even number of fingers so that its outer strips are one terminal. Every row holds the same share of every branch and reads the same from both ends, the rows take turns at the order of the branches, and every row has the same pitch and a dummy at both ends. The centroid of each branch therefore lies on the array's centre. Under each row a tap strip (ntap for a mirror, ptap for a pair) ties the well or the substrate, which keeps every device within a few um of a tie (rules LU.a and LU.b). Below the units every strip drops to a Metal2 track of its net, and above them every gate rises to a track of its own. Each net's tracks join on a Metal3 column at the left, where its port is labelled, so the bandgap can reach every drain, gate and source.

In a mirror the cascode rows are split between the bottom and the top, so that they share the main rows' centre. Branch X has its main device from VDD to SX under gate PG and its cascode from SX to DX under gate PC. The whole mirror sits in an n-well inside an ntap ring on VDD, and its dummies are on VDD. In a pair the sources of both sides share TAIL, and the dummies and the ptap ring are on VSS.

A chopper quad holds its four transmission-gate paths (IN1 to OUT1 and IN2 to OUT2 on PHI1, IN1 to OUT2 and IN2 to OUT1 on PHI2) as two units each on an nmos row and a pmos row, in the order 1 2 3 4 4 3 2 1. A switch has an odd finger count, so its two sides have as many strips. Every signal has a track in each half of the tracks under a row, in mirrored order, and each path's left unit drops to the first and its right unit to the second, so every path's strips run as far and cross as many tracks. A supply track lies between every two signal tracks, a supply or phase column between every two signal columns, and the units stand 1.5 um apart, which keeps one path's nodes from coupling to another's. Each output column sits between a phase line and its complement, whose edges then cancel on it, so that both paths of a phase take the same charge when it opens. The tracks are 0.45 um wide, so that their resistance is small beside a path's. Each port is labelled at the middle of its tracks, where a signal sees its nmos and pmos tracks alike. The pmos row has an n-well and an ntap strip of its own inside the cell's ptap ring.

A switch row holds like cells of one kind (transmission gates, nmos or pmos switches, or inverters) between dummies. Its cells stand alone, so the layout checker checks its dummies and ring but no common centre. A row of pmos cells sits in an n-well inside an ntap ring on VDD, and every other row sits in a ptap ring on VSS.

The family also draws three of the bandgap's cells that are not switches, with each device's ports named as a switch's (A, B and S). The bandgap ties the VDD port of switch_row_pmos_leg to its VDD_START pin, and it joins the twenty devices of switch_row_nmos_20 in series. The switch bench leaves these three cells out, because it measures figures at the trim tree's node.

A MOS unit of nf fingers is one device of nf gates in the netlist (ng=nf, w the fingers' total). The layout checker compares each branch only with branches of the same finger size, because Magic places each finger at a corner.

### cap_cmim arrays

The kit's Magic generator draws the cap_cmim units and joins the plates of each column. The columns are joined into one array by straps beyond the plates' ends and not over a plate, because paint over a plate changes the device when Magic flattens the cell for extraction.

The capacitances in the table are the figures of `bedtrim::mim_plan`, which takes the kit's 1.5 fF/um2 from its ngspice models and 0.19 fF/um from its Magic generator. The hand analysis reads the same figures through the same procedures in tcl/kit.tcl.

### rppd strings

An rppd string is built from equal segments, by default of w 2 um and l 2 um (293.4 ohm at 27 C, of which 35 ohm are the heads). Each column of the array holds one run of a single group. The runs are placed point-symmetrically about the centre, so the centroid of each group lies on the centre. Metal1 straps join the segments within a run, and Metal2 and Metal3 links in bands above and below the array join the runs of a group. A port named R3_234 is the node 234 segments above R3_0. Trim taps are labelled on their straps, and group ends at the outer edge of a band. The first and last columns are dummies, as are the sites that the groups leave free at the ends of their columns. Each dummy has both ends on VSS, which is also the guard ring around the string. The bandgap string takes its counts from the hand analysis, and a unit test compares them.

A recipe can give a segment size of its own as a third item, w and l in um (`rppd_string {F 217} 0 {0.5 2}`). The pitch, the pads, the straps and the dummies' strips follow the size. Both w and l must be at least 0.5 um, the kit's least rppd, and multiples of 0.01 um, because the kit's PCell draws a broken device off the 10 nm grid.

The bandgap's output filter resistor (rppd_string_filter) is one group F of segments of 0.5 x 2 um, the hand analysis's `hand::filter_segment` (1155.6 ohm at 27 C). It takes 217 of them for its 250 kohm. The filter matches nothing and has no taps, so its ports are its two ends and VSS. A unit test in tests/unit/rppd.test runs its netlist in ngspice at 27 C and compares the total with 217 hand segments. The rppd bench measures tap ratios, so it leaves out a string with no node between its ends, such as the filter.

The kit's KLayout PCell draws the rppd segment of each size (layout/rppd_unit.py), because Magic's own rppd has no EXTBlock and LVS then finds no resistor. Each size gets a GDS of its own, named after it (build/gds/rppd_unit_w2_l2.gds and build/gds/rppd_unit_w0p5_l2.gds). The make rules that give each string the unit of its size are written from the recipes by layout/rppd_units.tcl. Magic reads the unit's GDS read-only and places it as it places the npn13G2 cell.

## Bandgap

The bandgap's netlist, schematic/bandgap.spice, is typed out by `tclsh schematic/bandgap.tcl` from the primitive cells, and its benches under bench/bandgap by `tclsh bench/bandgap/write.tcl`. Unit tests check that the committed files equal the writers' output. The Bandgap schematic page (doc/) describes the blocks, the pins, the start-up and the benches.

## Digital part

Three Verilog modules under rtl/ drive the bandgap's digital pins. trim_decoder turns the two codes into the lines of the TC groups and of the trim tree, chopper_clock makes the four phase lines from the master clock, and trim_sar finds both codes at test. They are Verilog-2005, and `iverilog -Wall` and `verilator --lint-only -Wall` accept each of them with no message. `make rtl-test` runs their Icarus testbenches (tests/rtl/), and `make test` runs them with the other tests.

### trim_decoder

The decoder is combinational.

| port | direction | width | meaning |
|---|---|---|---|
| tc_code | input | 3 | TC code |
| trim_code | input | 6 | magnitude code |
| tc_en | output | 7 (7:1) | thermometer enables, tc_en[k] high when tc_code is k or more |
| tc_en_n | output | 7 (7:1) | complements of tc_en |
| trim | output | 6 | selects of the trim tree, bit k of trim_code |
| trim_n | output | 6 | complements of trim |

### chopper_clock

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | master clock, 8 MHz nominal |
| rst_n | input | 1 | asynchronous reset, active low |
| phi1, phi2 | output | 1 each | chopper phases |
| phi1_n, phi2_n | output | 1 each | complements of the phases |

The parameter RATIO (32 by default) is the number of master cycles in one chopper period, so 8 MHz gives 250 kHz, and ratios of 80 and 8 give 100 kHz and 1 MHz. RATIO must be even and at least 4, and any other value stops elaboration. Each period holds phase 1 for RATIO/2 - 1 cycles, one cycle with both phases low, phase 2 for RATIO/2 - 1 cycles and one more cycle with both low. The two phases are therefore equally long, and they never overlap. The gap of one master cycle is 125 ns at 8 MHz, and it stays at or above the 10 ns that the block needs for any master clock up to 100 MHz. All four outputs come straight from flops, and each complement is switched at the same clock edge as its phase. In reset both phases are low and both complements high.

Every quad switch of the bandgap is open while both phases are low, so the core starts only once chopper_clock leaves reset, and its start-up time is counted from the release of reset. The start-up row (at most 200 us on a 10 us ramp) therefore holds only while the level above releases reset early enough that the release plus the start-up time stays within 200 us of the start of the supply ramp. The Start-up section of the Bandgap schematic page gives the details.

### trim_sar

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | master clock, 8 MHz nominal |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | a rising edge starts a trim |
| above | input | 1 | the tester's comparator, high when VREF is above the target that target_select names |
| tc_stored | input | 3 | TC code kept by the level above |
| trim_stored | input | 6 | magnitude code kept by the level above |
| tc_code | output | 3 | TC code to trim_decoder |
| trim_code | output | 6 | magnitude code to trim_decoder |
| fast | output | 1 | FAST, which closes the filter bypass |
| target_select | output | 1 | low while the TC code is trimmed against VTC, high while the magnitude code is trimmed against 0.600 V |
| done | output | 1 | high once both codes are found |

After reset the engine passes tc_stored and trim_stored to its outputs from the first clock edge on, so a part comes up with the trim that the level above keeps. An untrimmed part stores 4 and 32. FAST is high from reset and for FAST_CYCLES cycles after reset is released, which covers the core's start-up.

A rising edge on start begins a trim. The engine raises FAST, sets codes 4 and 32 and runs the TC code against VTC, one bit at a time from the MSB, with the magnitude code at 32. It then raises target_select and runs the magnitude code against 0.600 V in the same way. Each bit is kept while `above` is low, so the rule rounds down, and VTC sits half a TC step above VREF at the default code so that the TC code rounds to nearest. The temp bench applies the same rule to VREF at the eight TC codes. After the last decision FAST falls, done rises, and both codes are held until the next start or reset. The level above should store them when done is high and hand them back on tc_stored and trim_stored at the next power-up.

Because the magnitude code rounds down, the trimmed VREF lies up to one LSB (0.376 % in the hand analysis) below the threshold of the tester's comparator. The rows vref_trimmed and vref_trimmed_mc (trimmed VREF within ±0.5 % of 0.600 V) therefore hold only while that threshold, its offset included, lies between 0.124 % below and 0.5 % above 0.600 V.

Each decision comes a fixed count of cycles after its trial code, one count for each bit.

| parameter | default | meaning |
|---|---|---|
| FAST_CYCLES | 906 | cycles that FAST stays high after reset, twice the startup bench's worst t99 |
| TC_WAIT_2 | 1026 | cycles before the decision on TC bit 2, which also covers the jump from any stored codes to 4 and 32 |
| TC_WAIT_1, TC_WAIT_0 | 514, 386 | the same for TC bits 1 and 0 |
| TRIM_WAIT_5 to TRIM_WAIT_0 | 1090, 930, 770, 642, 482, 354 | the same for magnitude bits 5 to 0 |

The defaults are the counts of `hand::sar_waits` at 8 MHz with a tester load of 100 pF, which the section Trim engine of the bandgap hand analysis report explains. A unit test holds the two equal, so after a change of the design's figures you must copy the new counts into rtl/trim_sar.v. Every count must lie between 3 and 65535 (FAST_CYCLES between 1 and 65535), and any other value stops elaboration. The engine reads `above` through a two-flop synchroniser, so a decision takes the comparator as it was two cycles before the decision, and the hand analysis adds those two cycles to each count. start has a synchroniser of its own, which starts the trim three cycles after the rising edge. That synchroniser resets high, so a start held high through reset does not begin a trim at power-up. While reset is asserted the codes are 4 and 32.

### Tests

tests/unit/rtl.test compiles each testbench with iverilog and fails when iverilog or vvp is missing, when a testbench does not print its pass line or when it prints a failure. The testbenches put a behavioural comparator on trim_sar and reach every one of the 8 x 64 pairs of target codes. They also check the order of the trial codes, the wait before each decision, a reset in the middle of a trim, `above` stuck high and low, a power cycle after a trim and an X or Z on the stored codes, which the testbench's own check must flag. The chopper_clock testbench measures every even ratio from 4 to 82 in simulated time at 8 MHz, and trim_decoder is compared with the harness's decoding of the codes in the benches. The same file runs the temp bench's TC rule in ngspice and trim_sar in Icarus on made-up tables of VREF at the eight codes, with ties at VTC among them, and both must give the same code. tests/unit/analysis_sar.test holds the defaults of trim_sar and chopper_clock to the hand analysis. Synthesis and runs of the modules inside the ngspice benches are not part of these tests.

### Running the modules in ngspice

The benches run the three modules inside ngspice through the XSPICE model d_cosim, which loads a model that Verilator compiled into a shared library. bench/rtl/bandgap_digital.v holds the three modules in one top, because a d_cosim instance loads one library. Its ports are those of the modules, with clk and rst_n shared. tc_en and tc_en_n are widened to [7:0] with bit 0 held low, because the ngspice shim reads each port's bits by their index from 0, and a port declared [7:1] came out one place shifted in a trial run. d_cosim takes the inputs and then the outputs in the order in which the top declares them, each vector MSB first.

`make cosim` builds two models with `ngspice vlnggen`:

| model | waits |
|---|---|
| build/cosim/bandgap_digital.so | trim_sar's defaults |
| build/cosim/bandgap_digital_short.so | built with -GSHORT_WAITS=1, FAST_CYCLES 16, TC_WAIT_2 to TC_WAIT_0 of 8, 6 and 5, TRIM_WAIT_5 to TRIM_WAIT_0 of 9 to 4 |

The short waits are set inside the top, so the Icarus testbench gets the same counts from the same parameter. chopper_clock keeps its RATIO of 32 in both models.

The models must never be compiled with -march=native. vlnggen passes only `--CFLAGS -fpic` to Verilator, and Verilator's own makefile compiles with -Os and no -march. The environment or a make command line could still hand flags to Verilator's make, so the build clears CFLAGS, CXXFLAGS, CPPFLAGS, LDFLAGS, the OPT variables and MAKEFLAGS. It pins the target with `--CFLAGS -march=x86-64` and records the compiler's switches in the library with `--CFLAGS -frecord-gcc-switches`. vlnggen hands every argument after `--` to Verilator, which is how these flags reach it. bench/rtl/compile_flags.tcl then fails the build when the build log holds -march=native or no compiler line, or when the library records any -march other than x86-64. The second test is needed because gcc records -march=native as the host's own processor (for example znver3). The build therefore runs on x86-64 machines only. Verilator compiles with one job (`--build-jobs 1`).

bench/rtl/sar_loop.sp closes the trim loop around the short model. Run it from the repository root after `make cosim`:

```
ngspice -b bench/rtl/sar_loop.sp
```

An 8 MHz pulse source clocks the model. Reset is released at 0.56 us, and a start pulse comes every 12 us from 3.06 us, so that five trims run in one transient. Every output passes through a dac_bridge to a 100 kohm load. The seven enables drive a thermometer divider and the six tree selects drive an R-2R ladder, and a B-source makes VREF from the two taps, 0.600 V at codes 4 and 32 with 6 mV a TC step and 1.5 mV a magnitude step. An ideal comparator compares VREF with VTC or with VMAG, as target_select names, and feeds `above` through an adc_bridge. The deck prints tc_code_N, trim_code_N and done_us_N for each trim, the time with both phases high (phase_overlap_ns), and the least gap from one phase falling to the other rising over 14 chopper periods (phase_gap_ns). A trim whose measurement fails prints no figures. The shim keeps the previous outputs in static variables of the library, so the deck places one instance and runs one transient.

Each target lies half a step above the VREF of its code, so that neither run meets a tie. The last run gave these codes:

| trim | VTC (V) | VMAG (V) | tc_code | trim_code | done in d_cosim (us) | done in Icarus (us) |
|---|---|---|---|---|---|---|
| 1 | 0.579 | 0.53025 | 0 | 1 | 10.6285 | 10.6265 |
| 2 | 0.597 | 0.57825 | 3 | 21 | 22.6282 | 22.6265 |
| 3 | 0.621 | 0.66375 | 7 | 62 | 34.6282 | 34.6265 |
| 4 | 0.615 | 0.56475 | 6 | 0 | 46.6282 | 46.6265 |
| 5 | 0.585 | 0.640 | 1 | 63 | 58.6282 | 58.6265 |

The phases never overlapped, and the least gap was 124.7 ns, one master cycle less the bridges' edges.

tests/unit/cosim.test runs `make cosim`, the deck and tests/rtl/cosim_tb.v, which applies the same targets through the same divider in Icarus. It fails when ngspice, verilator, iverilog, vvp, readelf or make is missing, when the build or its flag check fails, when a run prints no figure or a garbled one, when a model does not load or its port count differs from the deck's, when a code differs between the two runs, when done differs by more than 10 ns, and when the phases overlap or leave less than 10 ns between them. Its cases that must fail run the deck on a missing model, with one output too few and with phi2_n bridged in place of phi2, and compare the codes with a wrong expected code. It also runs the deck on the model with the design's waits, which must load and clock the phases but end no trim within the 63 us. From a clean build the file takes about 25 s, of which `make cosim` takes about 20 s (two models of about 10 s each) and each ngspice run about 1 s. Once the models are built it takes about 6 s.

## Building and testing

On a machine with the tools listed under Tools, these two commands do all the set-up:

```
make        # builds every layout (GDS) into build/
make test   # runs the unit tests, ending with "N passed, M failed"
```

Then run the sign-off:

```
make signoff
```

More targets serve the design work:

```
make check-layout   # centroids, dummies, guard rings and rule margins of every built cell
make rtl-test       # the Icarus tests of the Verilog modules alone
make cosim          # the d_cosim models of the Verilog modules
make analysis       # the bandgap's hand analysis: design numbers and budgets
make report         # writes doc/hand_analysis.rst from the same figures
make crossings      # the psr, temp and startup benches at the corner crossings, outside the gate
make synth          # synthesises chopper_clock and trim_sar to the kit's standard cells
make clock-table    # writes analysis/clock_logic.txt from the synthesised netlists
make clock-current  # compares the clock logic's hand estimate with an ngspice run
```

`make clean` removes build/.

`make synth` runs yosys on rtl/ with the kit's sg13g2_stdcell Liberty (typical corner, 1.20 V), read from $PDK_ROOT, and writes each netlist, its cell statistics and a logic simulation of it in service into build/synth. The hand analysis takes the clock logic's supply current from analysis/clock_logic.txt, which `make clock-table` writes from these. After you change a module under rtl/, run `make clock-table` and commit the table, because a unit test compares it with the generator's output. The hand analysis also runs the synthesised chopper_clock in ngspice on the kit's cell netlists (about 20 s, in build/analysis/clock_current), so `make analysis` and `make report` synthesise first.

The hand analysis runs ngspice on the core with an ideal amplifier, its resistors built of the string's segments as drawn, to trim each corner case at 27 C and sweep it. These runs go in build/analysis, as many at once as the machine has processors, and you can set BEDTRIM_JOBS to a smaller count. A run whose inputs have not changed is read back and not run again. On a fresh checkout the first `make report` or `make test` spends about a minute on 8 processors on these runs.

## Sign-off

The sign-off is done by `signoff`, a tool that the project needs and that you must install on the machine, because bedtrim does not contain it. `make signoff` runs `signoff run signoff/primitives.toml`, which reads the locked specification in signoff/primitives.limits.toml and judges DRC, LVS, extraction and the specification rows at each corner, and then `signoff run signoff/bandgap.toml`, which judges the bandgap's benches on its schematic until its layout exists. Each run's output goes to build/signoff-NAME.out.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that each item that failed is listed in signoff/pending, the one list of what is not met yet, with a reason on each row. Any other last line is a failure.

## Layout checker

`make check-layout` runs check/checker.tcl in Magic on each built cell. For each cell it reports the centroid of each matched group and its offset from the common centre (at each TC code for the switched groups), each missing dummy and whether each guard ring is closed. It also reports two rule margins, LU.b (the farthest N+ from a contacted substrate tie, against 20 um) and the wide-metal spacing rules. The checker fails on a centroid offset over 0.01 um, a missing dummy, a ring gap or a negative margin. It also fails a cell of which Magic read no port label, and then names the GDS layers that the kit's input style reads labels from. The DRC of the sign-off remains the judge of the rules. Each cell's flat layout, extraction, Magic log and report go in build/check/CELL.

The checker groups npn units by collector and base, because Magic extracts each npn13G2 emitter as a node of its own, and it takes the emitter from the schematic. It groups resistors into series chains, which run through each node that joins two segments and nothing else (a labelled tap does not break a chain). It matches each chain to the schematic's chain with the same end nets, and the segment count and segment size must equal the schematic's. A shorted segment therefore fails even where LVS passes it, because LVS merges series resistors and compares them within 1 %.

The schematic may be the project's own netlist or one that xschem writes for the cell, with X or M lines, names in either case and the top cell's frame written as `**.subckt` and `**.ends`. Each line counts as m units, and a MOS line as m times its fingers (ng or nf), because Magic extracts each finger as a device of its own. The W and L of the fingers of each MOS group (the line's w divided by its fingers) must equal the extracted sizes within 1 nm. When the schematic has MOS dummies, each MOS row (the devices of one model at one height) needs a dummy at both ends, with drain, gate and source on VSS.

## Changing a recipe

The netlists under schematic/ and the rppd bench (bench/primitives/rppd_string.sp) are typed out from the recipes in layout/cells.tcl and committed, and unit tests check that the committed files equal the writers' output. After you change a recipe, run `tclsh schematic/netlist.tcl schematic CELL` for the cell. When the cell is an rppd string, also run `tclsh bench/primitives/rppd_string.tcl`. Then commit the results.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | runs the layout generators in batch and writes GDS |
| tclsh 8.6 with tcltest | the schematic and bench writers and the unit tests |
| yosys 0.69 | synthesises the clock logic and simulates it for its net activity |
| ngspice 45 | the benches under bench/, run by signoff |
| Icarus Verilog 13 | the testbenches of the Verilog modules under tests/rtl/ |
| Verilator 5 | the lint of the Verilog modules in the RTL tests, and their d_cosim models through `ngspice vlnggen` |
| GCC 12 and binutils | compile the d_cosim models (Verilator calls c++), and readelf reads the switches recorded in them |
| KLayout 0.30 and Netgen | the kit's DRC, LVS and extraction decks, run by signoff, and the rppd PCell |
| xschem 3.4 | writes the netlists of the checker's xschem test cases (tests/cases/netlist/write_cases.tcl) |
| GNU make | the targets all, test, rtl-test, cosim, signoff, crossings, check-layout, analysis, report, synth, clock-table, clock-current and clean |
| IHP SG13G2 PDK | found in $PDK_ROOT (/opt/pdk by default) |

.ci/run installs the Debian packages of the tools that are missing. It then runs `make`, `make test`, `make check-layout` and `make signoff`, and fails unless the sign-off's last line is SIGNOFF PASS or SIGNOFF OPEN.
