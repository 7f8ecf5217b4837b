npn13G2 array delta VBE against nf VT ln(N)

* Both groups of each array carry the same current, 1 uA for every Q1 unit,
* so the Q2 units run at 1/N of the Q1 density as they do in the core.
.param nf_model = 1.018

X1 a1 a1 b1 b1 0 0 npn_array_1x8
I1a 0 a1 1u
I1b 0 b1 1u

X2 a2 a2 b2 b2 0 0 npn_array_4x32
I2a 0 a2 4u
I2b 0 b2 4u

* every switched group of the 9:72 array is enabled
X3 a3 a3 b3 b3 b3 b3 b3 b3 b3 b3 b3 0 0 npn_array_9x72
I3a 0 a3 9u
I3b 0 b3 9u

Bvt vt 0 V = '8.617333262e-5 * (temper + 273.15)'

.control
op
let ideal = 1.018 * v(vt) * ln(8)
let err1 = 100 * abs((v(a1) - v(b1)) / ideal - 1)
let err2 = 100 * abs((v(a2) - v(b2)) / ideal - 1)
let err3 = 100 * abs((v(a3) - v(b3)) / ideal - 1)
* one figure for each size, 1:8, 4:32 and 9:72
echo "dvbe_err_pct = $&err1"
echo "dvbe_err_pct = $&err2"
echo "dvbe_err_pct = $&err3"
.endc
.end
