# bedtrim

bedtrim is a library of matched-layout primitives for the IHP SG13G2 process and the blocks built from them. The first block is a trimmed, chopper-stabilised current-mode bandgap with a 0.600 V reference for supplies from 1.14 to 1.32 V. A voltage-to-current converter, a PTAT temperature detector and a chopper instrumentation amplifier follow.

Every layout is drawn by Magic Tcl generators under tcl/ and signed off for DRC, LVS and extraction at three sizes. The primitives drawn so far are the npn13G2 common-centroid array, the substrate guard ring, the cap_cmim array and the segmented rppd string. The bandgap's design numbers come from a hand analysis in Tcl (analysis/), which is checked against ngspice.

## Quick start

On a machine with the tools listed below, these two commands do all the set-up:

```
make        # builds every layout (GDS) and netlist into build/
make test   # runs the unit tests, ending with "N passed, M failed"
```

Then run the sign-off:

```
make signoff
```

Two more targets serve the design work:

```
make check-layout   # centroids, dummies, guard rings and rule margins of every built cell
make analysis       # the bandgap's hand analysis: design numbers and budgets
make report         # writes doc/hand_analysis.rst from the same figures
```

`make clean` removes build/.

The hand analysis runs ngspice on the core with an ideal amplifier, its resistors built of the string's segments as drawn, to trim every corner case at 27 C and sweep it. These runs go in build/analysis, as many at once as the machine has processors (set BEDTRIM_JOBS to a smaller count), and a run whose inputs have not changed is read back instead of run again. On a fresh checkout the first `make report` or `make test` takes about a minute on 8 processors for them.

## Sign-off

The sign-off is done by `signoff`, a tool that the project needs and that must be installed on the machine. bedtrim does not contain it. `make signoff` runs `signoff run signoff/primitives.toml`, which reads the locked specification in signoff/primitives.limits.toml and judges DRC, LVS, extraction and the specification rows at every corner.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met yet, with a reason on each row. Any other last line is a failure.

## Primitives

| cell | contents | ports |
|---|---|---|
| npn_array_1x8 | 1 Q1 and 8 Q2 units on a 3 x 3 core, 16 dummies | C1 B1 C2 B2 E VSS |
| npn_array_4x32 | 4 Q1 and 32 Q2 units on a 6 x 6 core, 28 dummies | C1 B1 C2 B2 E VSS |
| npn_array_9x72 | 9 Q1 and 72 Q2 units on a 9 x 9 core, of which 7 switched pairs, 40 dummies | C1 B1 C2 B2 BS1 to BS7 E VSS |
| guard_ring_10x10 | a ptap ring around a 10 um square holding one npn13G2 | C B E VSS |
| guard_ring_20x20 | the same around a 20 um square | C B E VSS |
| guard_ring_30x30 | the same around a 30 um square | C B E VSS |
| mim_array_2x2 | 4 cap_cmim units of 10 um, 0.63 pF | TOP BOT |
| mim_array_4x4 | 16 units of 20 um, 9.8 pF | TOP BOT |
| mim_array_8x8 | 64 units of 24.75 um, 60 pF (the bandgap's filter) | TOP BOT |
| rppd_string_16 | R1 of 8 and R3 of 24 segments, 16 taps, on 6 rows of 8 sites, 16 dummies | R1_0 R1_8 R3_0 R3_9 to R3_24 VSS |
| rppd_string_64 | R1 of 16, R2A of 40 and R3 of 97 segments, 64 taps, on 11 rows of 17 sites, 34 dummies | R1_0 R1_16 R2A_0 R2A_40 R3_0 R3_34 to R3_97 VSS |
| rppd_string_bandgap | the bandgap's R1 (67), R2A and R2B (466 each) and R3 (300) segments, 64 taps, on 27 rows of 53 sites, 132 dummies | R1_0 R1_67 R2A_0 R2A_466 R2B_0 R2B_466 R3_0 R3_237 to R3_300 VSS |

In an npn array, every group's centroid lies on the array's centre. Contacted substrate taps run between every pair of rows and join the guard ring, so that no collector is more than a few um from a tie (rule LU.b). The units of a switched group share the collector C2 of Q2 and have a base of their own (BS1 and so on), so the TC code can take them out of Q2 in mirror pairs. Dummies have every terminal on VSS, which is also the guard ring that encloses the array.

The unit device is the kit's own npn13G2 cell, read from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds at build time. It is never copied into the repository.

An rppd string is built from equal segments of w 2 um and l 2 um (293.4 ohm at 27 C, of which 35 ohm are the heads). Each column of the array holds one run of a single group, and the runs are placed point-symmetrically about the centre, so every group's centroid lies on the centre. Within a run the segments are joined by Metal1 straps, and the runs of a group are joined in turn by Metal2 and Metal3 links in bands above and below the array. A port named R3_237 is the node 237 segments above R3_0. Trim taps are labelled on their straps, and group ends at the outer edge of a band. The first and last column are dummies, as are the sites that the groups leave free at the ends of their columns. Every dummy has both ends on VSS, which is also the guard ring around the string. The bandgap string's counts are the hand analysis's, and a unit test compares them.

The rppd segment is drawn by the kit's KLayout PCell (layout/rppd_unit.py, run by make into build/gds/rppd_unit.gds), because Magic's own rppd has no EXTBlock and LVS then finds no resistor. Magic reads that GDS read-only and places it like the npn13G2 cell.

The capacitances in the table are `bedtrim::mim_plan`'s figures from the kit's 1.5 fF/um2 and 0.19 fF/um. A cap_cmim array is drawn by the kit's Magic generator, which joins the plates of each column. The generator's cells are joined into one array by straps beyond the plates' ends, never over a plate, because paint over a plate changes the device when Magic flattens the cell for extraction.

The recipes for the cells are in layout/cells.tcl. schematic/netlist.tcl types out each cell's netlist from the same recipe into schematic/, and a unit test checks that the committed netlists equal its output. After you change a recipe, run `tclsh schematic/netlist.tcl schematic CELL` and commit the result.

## Layout checker

`make check-layout` runs check/checker.tcl in Magic on every built cell. For each cell it reports every matched group's centroid and its offset from the common centre (at every TC code for the switched groups), every missing dummy, whether each guard ring is closed, and two rule margins: LU.b (the farthest N+ from a contacted substrate tie, against 20 um) and the wide-metal spacing rules. The checker fails on a centroid offset over 0.01 um, a missing dummy, a ring gap or a negative margin. Signoff's DRC remains the judge of the rules. npn units are grouped by collector and base, because Magic extracts each npn13G2 emitter as a node of its own, and the emitter is taken from the schematic. Resistors are grouped into series chains, which run through every node that joins exactly two segments and nothing else (a labelled tap does not break a chain). Each chain is matched to the schematic's by its end nets, and its segment count and segment size must equal the schematic's, so a shorted segment fails even where LVS, which merges series resistors and compares them within 1 %, passes it.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | runs the layout generators in batch and writes GDS |
| tclsh 8.6 with tcltest | the schematic writer and the unit tests |
| ngspice 45 | the benches under bench/, run by signoff |
| KLayout 0.30 and Netgen | the kit's DRC, LVS and extraction decks, run by signoff, and the rppd PCell |
| GNU make | the targets all, test, signoff, check-layout, analysis, report and clean |
| IHP SG13G2 PDK | found in $PDK_ROOT (/opt/pdk by default) |

.ci/run installs the Debian packages of the tools that are missing and then runs `make`, `make test` and `make signoff`.
