Off-state leakage of lv nmos and pmos devices, alone and two in series

* Every circuit has its drain side at VDD and its node at VDD - vds, each from
* its own sources so that the currents stay apart. The nmos gates sit at the
* node and their bulk at ground. The pmos gates and bulk sit at VDD.
.include params.sp
.options temp={temp_c}

* nmos alone
Vsupply_n1 supply_n1 0 {vdd}
Vnode_n1 node_n1 0 {vdd - vds}
XN1 supply_n1 node_n1 node_n1 0 sg13_lv_nmos w={leak_w} l={leak_l} ng={leak_ng}

* Two nmos in series
Vsupply_n2 supply_n2 0 {vdd}
Vnode_n2 node_n2 0 {vdd - vds}
XN2 supply_n2 node_n2 middle_n2 0 sg13_lv_nmos w={leak_w} l={leak_l} ng={leak_ng}
XN3 middle_n2 node_n2 node_n2 0 sg13_lv_nmos w={leak_w} l={leak_l} ng={leak_ng}

* pmos alone
Vsupply_p1 supply_p1 0 {vdd}
Vnode_p1 node_p1 0 {vdd - vds}
XP1 node_p1 supply_p1 supply_p1 supply_p1 sg13_lv_pmos w={leak_w} l={leak_l} ng={leak_ng}

* Two pmos in series
Vsupply_p2 supply_p2 0 {vdd}
Vnode_p2 node_p2 0 {vdd - vds}
XP2 middle_p2 supply_p2 supply_p2 supply_p2 sg13_lv_pmos w={leak_w} l={leak_l} ng={leak_ng}
XP3 node_p2 supply_p2 middle_p2 supply_p2 sg13_lv_pmos w={leak_w} l={leak_l} ng={leak_ng}

.control
set num_threads=1
op

* Take the current into the node, and the one drawn from VDD beside it
let nmos_node = i(vnode_n1)
let nmos_stack_node = i(vnode_n2)
let pmos_node = i(vnode_p1)
let pmos_stack_node = i(vnode_p2)
let nmos_supply = -i(vsupply_n1)
let nmos_stack_supply = -i(vsupply_n2)
let pmos_supply = -i(vsupply_p1)
let pmos_stack_supply = -i(vsupply_p2)
echo "nmos_node = $&nmos_node"
echo "nmos_stack_node = $&nmos_stack_node"
echo "pmos_node = $&pmos_node"
echo "pmos_stack_node = $&pmos_stack_node"
echo "nmos_supply = $&nmos_supply"
echo "nmos_stack_supply = $&nmos_stack_supply"
echo "pmos_supply = $&pmos_supply"
echo "pmos_stack_supply = $&pmos_stack_supply"
.endc
.end
