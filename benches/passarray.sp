Pass array on-resistance testbench
* Read the pass array's total size from the file that make writes
.include $ROOT/build/bench/params.sp

* Hold the cell at VSG 1.55 V and VSD 0.1 V, with the well on the source
vs_ron s_ron 0 1.55
vg_ron g_ron 0 0
vd_ron d_ron 0 1.45
xpass_ron g_ron s_ron d_ron s_ron pass_ldo

* Hold one kit device of the cell's total size at the same point
vs_kit s_kit 0 1.55
vg_kit g_kit 0 0
vd_kit d_kit 0 1.45
xkit d_kit g_kit s_kit s_kit sg13_hv_pmos w={pass_ldo_w} l={pass_ldo_l} ng={pass_ldo_ng}

* Hold the cell at the regulator's sizing point: VIN 1.55 V, the driver's
* lowest gate level 0.1 V, and VOUT 2 % below 1.2 V
vs_size s_size 0 1.55
vg_size g_size 0 0.1
vd_size d_size 0 1.176
xpass_size g_size s_size d_size s_size pass_ldo

.control
op

* Take each on-resistance from the drain current, which flows into the drain source
let ron = 0.1 / i(vd_ron)
let kit_ron = 0.1 / i(vd_kit)
echo "ron_ohm = $&ron"
echo "kit_ron_ohm = $&kit_ron"

* Take the straps' series resistance as the cell's on-resistance less the kit device's
let strap = ron - kit_ron
echo "strap_ohm = $&strap"

* Print the current at the sizing point
let id = i(vd_size) * 1000
echo "id_ma = $&id"
.endc
.end
