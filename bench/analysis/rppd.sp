rppd values of R1, R2 and R3 at 27 C

* Each resistor of the core, at its drawn length, fed 1 uA
.include params.sp
.options temp=27
I1 0 n1 1u
XR1 n1 0 0 rppd w={rppd_w} l={r1_l} b=0
I2 0 n2 1u
XR2 n2 0 0 rppd w={rppd_w} l={r2_l} b=0
I3 0 n3 1u
XR3 n3 0 0 rppd w={rppd_w} l={r3_l} b=0

.control
set num_threads=1
op
let r1 = v(n1) / 1u
let r2 = v(n2) / 1u
let r3 = v(n3) / 1u
echo "r1 = $&r1"
echo "r2 = $&r2"
echo "r3 = $&r3"
.endc
.end
