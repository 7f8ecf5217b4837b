Bandgap core output noise from 100 Hz to 100 kHz, ideal amplifier

* The output filter is an ideal noiseless RC of the design's values after
* VREF, so that the total can be held against the hand analysis's filtered
* sum. The amplifier, the cascode bias and the switches make no noise.
.include core.sp
.options temp={temp_c}
Rfilter vref vout {filter_r} noisy=0
Cfilter vout 0 {filter_c}

.control
set num_threads=1
noise v(vout) vdd dec 20 100 100k
setplot noise2
let total = onoise_total * 1e6
echo "vn_uvrms = $&total"
.endc
.end
