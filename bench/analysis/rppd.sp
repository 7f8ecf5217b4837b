rppd values of R1, R2 and R3 at 27 C

* Each resistor of the core as a chain of drawn segments, fed 1 uA
.include params.sp
.include chains.sp
.options temp=27 klu
I1 0 n1 1u
XR1 n1 0 chain_r1
I2 0 n2 1u
XR2 n2 0 chain_r2
I3 0 n3 1u
XR3 n3 0 chain_r3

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
