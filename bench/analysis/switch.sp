On-resistance of a transmission gate, an nmos and a pmos switch

* Each switch sits between two sources delta apart, centred on the node.
* The resistance takes the mean of the currents at both ends, so that the
* junction leakage from either end to the bulk cancels.
.include params.sp
.options temp={temp_c}

* Gate drive
Vdd vdd 0 {vdd}

* Transmission gate
Vtgate_a tgate_a 0 {node + delta / 2}
Vtgate_b tgate_b 0 {node - delta / 2}
XNT tgate_a vdd tgate_b 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}
XPT tgate_a 0 tgate_b vdd sg13_lv_pmos w={switch_w} l={switch_l} ng={switch_ng}

* nmos alone
Vnmos_a nmos_a 0 {node + delta / 2}
Vnmos_b nmos_b 0 {node - delta / 2}
XNN nmos_a vdd nmos_b 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}

* pmos alone
Vpmos_a pmos_a 0 {node + delta / 2}
Vpmos_b pmos_b 0 {node - delta / 2}
XPP pmos_a 0 pmos_b vdd sg13_lv_pmos w={switch_w} l={switch_l} ng={switch_ng}

.control
set num_threads=1
op
let r_tgate = 2 * (v(tgate_a) - v(tgate_b)) / (i(vtgate_b) - i(vtgate_a))
let r_nmos = 2 * (v(nmos_a) - v(nmos_b)) / (i(vnmos_b) - i(vnmos_a))
let r_pmos = 2 * (v(pmos_a) - v(pmos_b)) / (i(vpmos_b) - i(vpmos_a))
echo "r_tgate = $&r_tgate"
echo "r_nmos = $&r_nmos"
echo "r_pmos = $&r_pmos"
.endc
.end
