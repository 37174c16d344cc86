Capacitor array value testbench
* Read each array's unit count and unit size from the file that make writes
.include $ROOT/build/bench/params.sp

* Hand the unit counts to the control block
.csparam units_a = {cap_100p_units}
.csparam units_b = {cap_ring3_units}

* Drive each TOP with 1 V at 100 kHz and hold each BOT at 0 V through a
* source whose current is read. Capacitance from either plate to the
* substrate then draws no current through that source.

* Measure cap_100p and one kit unit of its size in the same way
vtop_a top_a 0 dc 0 ac 1
vbot_a bot_a 0 dc 0
xcap_100p top_a bot_a cap_100p
vtop_au top_au 0 dc 0 ac 1
vbot_au bot_au 0 dc 0
xunit_a top_au bot_au cap_cmim w={cap_100p_w} l={cap_100p_l}

* Measure cap_ring3 and one kit unit of its size in the same way
vtop_b top_b 0 dc 0 ac 1
vbot_b bot_b 0 dc 0
xcap_ring3 top_b bot_b cap_ring3
vtop_bu top_bu 0 dc 0 ac 1
vbot_bu bot_bu 0 dc 0
xunit_b top_bu bot_bu cap_cmim w={cap_ring3_w} l={cap_ring3_l}

.control
ac lin 1 100k 100k

* Take each capacitance from the imaginary part of the current into BOT
let omega = 2 * pi * 100e3
let c_a = imag(i(vbot_a)) / omega
let c_au = imag(i(vbot_au)) / omega
let c_b = imag(i(vbot_b)) / omega
let c_bu = imag(i(vbot_bu)) / omega

* Compare each array with its unit count times one kit unit, signed in %
let dev_a = (c_a / (units_a * c_au) - 1) * 100
let dev_b = (c_b / (units_b * c_bu) - 1) * 100
let err_a = abs(dev_a)
let err_b = abs(dev_b)
echo "c_err_pct = $&err_a"
echo "c_err_pct = $&err_b"
echo "cap_100p_c_err_pct = $&err_a"
echo "cap_ring3_c_err_pct = $&err_b"
echo "cap_100p_c_dev_pct = $&dev_a"
echo "cap_ring3_c_dev_pct = $&dev_b"

* Print each array's capacitance in pF and its unit's in fF
let pf_a = c_a * 1e12
let pf_b = c_b * 1e12
let ff_au = c_au * 1e15
let ff_bu = c_bu * 1e15
echo "cap_100p_c_pf = $&pf_a"
echo "cap_ring3_c_pf = $&pf_b"
echo "cap_100p_unit_ff = $&ff_au"
echo "cap_ring3_unit_ff = $&ff_bu"
.endc
.end
