NMOS pairs, input offset at the bandgap's bias

* Both gates sit at the core's node A, about VBE at the branch current, and both
* drains are held at 0.7 V. The offset is the gate B step that would balance the
* drain currents, from their difference and its slope over a 1 mV step of gate B.
Vdd vdd 0 {vdd}
Bcm cm 0 v = 0.66 - 1.5m * (temper - 27)
Vd dd 0 0.7

* Amplifier pair, 4 units of 10/10 a side, 5 uA tail
Itail1 tail1 0 5u
Vgb1 gb1 cm 0
X1 0 tail1 da1 db1 cm gb1 nmos_pair_40x10
Vda1 dd da1 0
Vdb1 dd db1 0

* Tail-sized pair, 2 units of 5/10 a side, 5 uA tail
Itail2 tail2 0 5u
Vgb2 gb2 cm 0
X2 0 tail2 da2 db2 cm gb2 nmos_pair_10x10
Vda2 dd da2 0
Vdb2 dd db2 0

* Large pair, 8 units of 20/10 a side, 20 uA tail
Itail3 tail3 0 20u
Vgb3 gb3 cm 0
X3 0 tail3 da3 db3 cm gb3 nmos_pair_160x10
Vda3 dd da3 0
Vdb3 dd db3 0

.control
set num_threads=1
op

* Keep the differences as values, because the next operating point starts a new plot
let diff = i(vda1) - i(vdb1)
set d1 = $&diff
let diff = i(vda2) - i(vdb2)
set d2 = $&diff
let diff = i(vda3) - i(vdb3)
set d3 = $&diff
alter vgb1 dc = 1e-3
alter vgb2 dc = 1e-3
alter vgb3 dc = 1e-3
op

* Gate B step to balance, in uV
let slope = (i(vda1) - i(vdb1) - $d1) / 1e-3
let offset = -1e6 * $d1 / slope
let size = abs(offset)
echo "offset_uv = $&size"
echo "offset_signed_uv = $&offset"
let slope = (i(vda2) - i(vdb2) - $d2) / 1e-3
let size = abs(1e6 * $d2 / slope)
echo "offset_uv = $&size"
let slope = (i(vda3) - i(vdb3) - $d3) / 1e-3
let size = abs(1e6 * $d3 / slope)
echo "offset_uv = $&size"
.endc
.end
