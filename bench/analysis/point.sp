Bandgap core VREF at one temperature, ideal amplifier

.include core.sp

* The default solver can stall for minutes in gmin stepping on the segment chains, KLU does not
.options klu
.options temp={temp_c}

.control
set num_threads=1
op
let v = v(vref)
echo "vref = $&v"
.endc
.end
