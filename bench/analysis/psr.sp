Bandgap core PSR at DC from VDD to VREF, ideal amplifier of finite gain

.include core.sp

* The default solver can stall for minutes in gmin stepping on the segment chains, KLU does not
.options klu
.options temp={temp_c}

.control
set num_threads=1

* One point at 1 Hz, where every capacitance of the core is open
ac lin 1 1 1
let psr = db(v(vref) / v(vdd))
let p = psr
echo "psr_dc_db = $&p"
.endc
.end
