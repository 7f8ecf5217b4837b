Switch rows, on-resistance and off leakage at the trim tree's node, and the inverter's threshold

* Each measured switch holds one side at the node, 0.600 V, and steps the other side
* from 1 mV above it to 1 mV below it. The on-resistance comes from the change of
* current at the side that stays put, so that its junction leakage cancels exactly.
* An off switch has its node side at 0.600 V and its other side at 0.550 V. Its
* leakage is all that the node side draws, because the channel of an off switch
* passes only fA and the junctions of its node side are what the tree sees.
Vdd vdd 0 {vdd}

* The start-up leg, the cascode bias diode and the start-up pull-down (switch_row_pmos_leg,
* switch_row_pmos_bias and switch_row_nmos_20) are left out. They never switch a node of the
* trim tree, so figures taken at its 0.600 V node would not describe them.

* Turn on transmission gates 1 and 8
Vtgate_a1 tgate_a1 0 0.601
Vtgate_b1 tgate_b1 0 0.600
Vtgate_a8 tgate_a8 0 0.601
Vtgate_b8 tgate_b8 0 0.600

* Hold transmission gate 2 off between the node and its neighbour
Vtgate_off_a tgate_off_a 0 0.600
Vtgate_off_b tgate_off_b 0 0.550

* Rest the other gates off at the node
Vtgate_rest tgate_rest 0 0.600
X1 0 tgate_a1 tgate_b1 tgate_off_a tgate_off_b tgate_rest tgate_rest tgate_rest tgate_rest
+ tgate_rest tgate_rest tgate_rest tgate_rest tgate_rest tgate_rest tgate_a8 tgate_b8
+ vdd 0 0 0 0 0 0 vdd
+ vdd 0 vdd vdd vdd vdd vdd vdd 0
+ switch_row_tgate_8

* Turn on nmos switches 1 and 14
Vnmos_a1 nmos_a1 0 0.601
Vnmos_b1 nmos_b1 0 0.600
Vnmos_a14 nmos_a14 0 0.601
Vnmos_b14 nmos_b14 0 0.600

* Hold nmos switch 2 off between the node and its neighbour
Vnmos_off_a nmos_off_a 0 0.600
Vnmos_off_b nmos_off_b 0 0.550

* Rest the other switches off at the node
Vnmos_rest nmos_rest 0 0.600
X2 0 nmos_a1 nmos_b1 nmos_off_a nmos_off_b nmos_rest nmos_rest nmos_rest nmos_rest
+ nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest
+ nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest nmos_rest
+ nmos_rest nmos_rest nmos_a14 nmos_b14
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+ switch_row_nmos_14

* Tie each inverter's input to its output
Vinverter_dd inverter_dd 0 {vdd}
Vtie1 out1 in1 0
Vtie2 out2 in2 0
Vtie3 out3 in3 0
Vtie4 out4 in4 0
X3 0 out1 out2 out3 out4 in1 in2 in3 in4 inverter_dd switch_row_inv_4

.control
set num_threads=1
op

* Keep the first point's currents, because the next operating point starts a new plot
let current = i(vtgate_b1)
set tgate_b1 = $&current
let current = i(vtgate_b8)
set tgate_b8 = $&current
let current = i(vnmos_b1)
set nmos_b1 = $&current
let current = i(vnmos_b14)
set nmos_b14 = $&current

* Print the leakage drawn from the node side, in nA
let ioff = 1e9 * abs(i(vtgate_off_a))
echo "ioff_tgate_na = $&ioff"
let ioff = 1e9 * abs(i(vnmos_off_a))
echo "ioff_nmos_na = $&ioff"

* Print the threshold of the first and last inverter
let vm = v(out1)
echo "inv_vm_v = $&vm"
let vm = v(out4)
echo "inv_vm_v = $&vm"

* Print one inverter's share of the supply current that the four draw
let idd = -1e6 * i(vinverter_dd) / 4
echo "inv_idd_ua = $&idd"

* Step the moving sides to 1 mV below the node
alter vtgate_a1 dc = 0.599
alter vtgate_a8 dc = 0.599
alter vnmos_a1 dc = 0.599
alter vnmos_a14 dc = 0.599
op

* Print the on-resistance over the 2 mV step
let ron = 2e-3 / ($tgate_b1 - i(vtgate_b1))
echo "ron_tgate_ohm = $&ron"
let ron = 2e-3 / ($tgate_b8 - i(vtgate_b8))
echo "ron_tgate_ohm = $&ron"
let ron = 2e-3 / ($nmos_b1 - i(vnmos_b1))
echo "ron_nmos_ohm = $&ron"
let ron = 2e-3 / ($nmos_b14 - i(vnmos_b14))
echo "ron_nmos_ohm = $&ron"
.endc
.end
