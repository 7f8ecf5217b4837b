PMOS mirrors, branch currents against their drawn ratios

* Each mirror's gate comes from a diode-connected reference of one unit fed the
* branch current over the units of a branch. Every drain is held at 0.6 V, and the
* cascode gate sits 0.22 V below the main gate, the main devices' VSD in the core.
Vdd vdd 0 {vdd}

* Bandgap sources, 10 units of 40/10 and 4 cascodes of 12.5/1 a branch
Iref1 pg1 0 0.75u
Xref1 pg1 pg1 vdd vdd sg13_lv_pmos w=40u l=10u ng=4
Bpc1 pc1 0 v = v(pg1) - 0.22
X1 vdd sa1 da1 sb1 db1 so1 do1 pc1 pg1 pmos_mirror_bandgap
Vda1 da1 0 0.6
Vdb1 db1 0 0.6
Vdo1 do1 0 0.6

* Amplifier load, 2 units of 20/10 a branch
Iref2 pg2 0 1.25u
Xref2 pg2 pg2 vdd vdd sg13_lv_pmos w=20u l=10u ng=2
X2 vdd da2 db2 pg2 pmos_mirror_2x40
Vda2 da2 0 0.6
Vdb2 db2 0 0.6

* Branches of 1, 2 and 4 units of 10/2
Iref3 pg3 0 1u
Xref3 pg3 pg3 vdd vdd sg13_lv_pmos w=10u l=2u ng=2
X3 vdd dc3 db3 da3 pg3 pmos_mirror_1x2x4
Vda3 da3 0 0.6
Vdb3 db3 0 0.6
Vdc3 dc3 0 0.6

.control
set num_threads=1
op

* Largest error of a branch's current per unit against the mean per unit
let ia = i(vda1) / 10
let ib = i(vdb1) / 10
let io = i(vdo1) / 10
let mean = (ia + ib + io) / 3
let worst = 100 * max(abs(ia / mean - 1), max(abs(ib / mean - 1), abs(io / mean - 1)))
echo "ratio_err_pct = $&worst"

* Output source against the mean of the core sources (K)
let k = 100 * (io / ((ia + ib) / 2) - 1)
echo "k_err_pct = $&k"

let ia = i(vda2) / 2
let ib = i(vdb2) / 2
let mean = (ia + ib) / 2
let worst = 100 * max(abs(ia / mean - 1), abs(ib / mean - 1))
echo "ratio_err_pct = $&worst"

let ia = i(vda3)
let ib = i(vdb3) / 2
let ic = i(vdc3) / 4
let mean = (ia + 2 * ib + 4 * ic) / 7
let worst = 100 * max(abs(ia / mean - 1), max(abs(ib / mean - 1), abs(ic / mean - 1)))
echo "ratio_err_pct = $&worst"
.endc
.end
