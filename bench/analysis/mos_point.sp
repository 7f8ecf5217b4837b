Single lv MOS device at a set drain current and VDS

* Run from a folder that holds point.inc, which analysis/mos.tcl writes:
* the corner's .lib line, .temp, the subcircuit "device" around the kit
* device, and the values w, l, id, vds, vsb and polarity (1 for nmos,
* -1 for pmos) as .param and .csparam.
.include point.inc

* Source at ground, drain held at VDS, gate stepped until the drain carries ID
Vsrc s 0 0
Vbulk b s {0 - polarity * vsb}
Vd d 0 {polarity * vds}
Vg g 0 dc {polarity * 0.5} ac 1
Xdut d g s b device

* Drain current as a voltage, so that .noise reads it
Hsense out 0 Vd 1
Rsense out 0 1e12

.control
set num_threads=1
let vgate = 0.5
let step = 0
let current = 0

* Step VGS by ln(ID / I) I / gm, which is exact in weak inversion
while step < 20
  let vset = polarity * vgate
  alter vg dc = $&vset
  op
  let current = abs(i(vd))
  if polarity > 0
    let gm = @n.xdut.x1.nsg13_lv_nmos[gm]
  else
    let gm = @n.xdut.x1.nsg13_lv_pmos[gm]
  end
  let change = ln(id / current) * current / gm
  if change > 0.1
    let change = 0.1
  end
  if change < -0.1
    let change = -0.1
  end
  let vgate = vgate + change
  let step = step + 1
end

* Settle once more at the last VGS and read the device
let vset = polarity * vgate
alter vg dc = $&vset
op
let current = abs(i(vd))
if polarity > 0
  let gm = @n.xdut.x1.nsg13_lv_nmos[gm]
  let gds = @n.xdut.x1.nsg13_lv_nmos[gds]
  let gmb = @n.xdut.x1.nsg13_lv_nmos[gmb]
  let vth = @n.xdut.x1.nsg13_lv_nmos[vth]
  let vdss = @n.xdut.x1.nsg13_lv_nmos[vdss]
  let sid = @n.xdut.x1.nsg13_lv_nmos[sid]
  let sfl = @n.xdut.x1.nsg13_lv_nmos[sfl]
  let ef = @n.xdut.x1.nsg13_lv_nmos[lp_ef]
  let nfa = @n.xdut.x1.nsg13_lv_nmos[lp_nfa]
else
  let gm = @n.xdut.x1.nsg13_lv_pmos[gm]
  let gds = @n.xdut.x1.nsg13_lv_pmos[gds]
  let gmb = @n.xdut.x1.nsg13_lv_pmos[gmb]
  let vth = @n.xdut.x1.nsg13_lv_pmos[vth]
  let vdss = @n.xdut.x1.nsg13_lv_pmos[vdss]
  let sid = @n.xdut.x1.nsg13_lv_pmos[sid]
  let sfl = @n.xdut.x1.nsg13_lv_pmos[sfl]
  let ef = @n.xdut.x1.nsg13_lv_pmos[lp_ef]
  let nfa = @n.xdut.x1.nsg13_lv_pmos[lp_nfa]
end
let vgs = abs(v(g))
let vth = abs(vth)
let vdss = abs(vdss)
echo "vgs = $&vgs"
echo "id = $&current"
echo "gm = $&gm"
echo "gds = $&gds"
echo "gmb = $&gmb"
echo "vth = $&vth"
echo "vdss = $&vdss"
echo "sid = $&sid"
echo "sfl = $&sfl"
echo "ef = $&ef"
echo "nfa = $&nfa"

* Drain current noise of the whole device, in A/sqrt(Hz)
destroy all
noise v(out) vg dec 1 1 1e5
setplot noise1
let noise_1hz = onoise_spectrum[0]
let noise_10hz = onoise_spectrum[1]
let noise_100khz = onoise_spectrum[5]
echo "noise_1hz = $&noise_1hz"
echo "noise_10hz = $&noise_10hz"
echo "noise_100khz = $&noise_100khz"
echo "done = 1"
.endc
.end
