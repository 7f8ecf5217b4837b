npn13G2 array delta VBE against nf VT ln(N)

* Both groups of each array carry the same current, 1 uA for every Q1 unit,
* so the Q2 units run at 1/N of the Q1 density as they do in the core.
* The sources hang from the corner's supply as the core's PMOS sources do.
* The arrays have no supply pin, so the figures do not depend on it.
Vdd vdd 0 {vdd}
X1 a1 a1 b1 b1 0 0 npn_array_1x8
I1a vdd a1 1u
I1b vdd b1 1u

X2 a2 a2 b2 b2 0 0 npn_array_4x32
I2a vdd a2 4u
I2b vdd b2 4u

* every switched group of the 9:72 array is enabled
X3 a3 a3 b3 b3 b3 b3 b3 b3 b3 b3 b3 0 0 npn_array_9x72
I3a vdd a3 9u
I3b vdd b3 9u

* every switched group of the bandgap's 14:182 array is enabled
X4 a4 a4 b4 b4 b4 b4 b4 b4 b4 b4 b4 0 0 npn_array_14x182
I4a vdd a4 14u
I4b vdd b4 14u

* thermal voltage times the model's emission coefficient, nf 1.018 and tnf 1.5e-4 about 27 C
Bvt nvt 0 V = '1.018 * (1 + 1.5e-4 * (temper - 27)) * 8.617333262e-5 * (temper + 273.15)'

.control
op
let ideal = v(nvt) * ln(8)
let err1 = 100 * abs((v(a1) - v(b1)) / ideal - 1)
let err2 = 100 * abs((v(a2) - v(b2)) / ideal - 1)
let err3 = 100 * abs((v(a3) - v(b3)) / ideal - 1)
let ideal13 = v(nvt) * ln(13)
let err4 = 100 * abs((v(a4) - v(b4)) / ideal13 - 1)
* one figure for each size, 1:8, 4:32, 9:72 and 14:182
echo "dvbe_err_pct = $&err1"
echo "dvbe_err_pct = $&err2"
echo "dvbe_err_pct = $&err3"
echo "dvbe_err_pct = $&err4"
.endc
.end
