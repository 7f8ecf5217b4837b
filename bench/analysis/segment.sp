One rppd segment as drawn at -40, 27 and 125 C

.include params.sp
I1 0 n1 1u
XR1 n1 0 0 rppd w={rppd_w} l={rppd_l} b=0

.control
set num_threads=1
foreach celsius -40 27 125
  set temp = $celsius
  op
  let ohms = v(n1) / 1u
  echo "segment_ohms = $&ohms"
end
.endc
.end
