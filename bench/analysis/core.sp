* Banba core with an ideal amplifier, included by the analysis decks

* hand::spice_core copies this file into the run folder and writes params.sp
* (models and values), units.sp (npn units and TC code switches) and chains.sp
* (resistor chains of drawn segments) beside it.
.include params.sp

Vdd vdd 0 dc {vdd} ac 1

* Amplifier output referred to VDD, as the OTA's PMOS load keeps it, with an
* input offset vos. A soft limit holds it within vsg_rest of its rest point, so
* that the loop cannot settle with node B out of headroom, and leaves Newton a
* slope everywhere.
Bamp pg 0 v = v(vdd) - {vsg_rest} + {gain} * (v(b) - v(a) - {vos}) / (1 + abs({gain} * (v(b) - v(a) - {vos})) / {vsg_rest})

* Leak current into node A
Ileak 0 a dc {leak_a}

* Cascode gates at a fixed drop below VDD
Vcas vdd pc {vcas}

* Core sources into nodes A and B, output source into R3
XMA sa pg vdd vdd sg13_lv_pmos w={source_w} l={source_l} ng={source_ng}
XCA da pc sa vdd sg13_lv_pmos w={cascode_w} l={cascode_l} ng={cascode_ng}
Via da a 0
XMB sb pg vdd vdd sg13_lv_pmos w={source_w} l={source_l} ng={source_ng}
XCB db pc sb vdd sg13_lv_pmos w={cascode_w} l={cascode_l} ng={cascode_ng}
Vib db b 0
XMO so pg vdd vdd sg13_lv_pmos w={source_w} l={source_l} ng={source_ng}
XCO do pc so vdd sg13_lv_pmos w={cascode_w} l={cascode_l} ng={cascode_ng}
Vio do top 0

* Resistors as chains of drawn segments, with the currents of R2B and of Q2 sensed
.include chains.sp
XR1 b r1c chain_r1
Vq2 r1c c 0
XR2A a 0 chain_r2
XR2B r2b 0 chain_r2
Vr2b b r2b 0
XR3T top vref chain_r3_top
XR3 vref 0 chain_r3

.include units.sp

* Start from the hand analysis's nodes at the first temperature of the run. KLU, which the
* DC decks take, refuses a nodeset on a node that only the rppd models touch (B and VREF).
.nodeset v(a)={a_start} v(c)={c_start}

* Tight tolerances, because at the default reltol the VREF points of a
* temperature sweep scatter by tens of uV
.options reltol=1e-6 vntol=1e-9
