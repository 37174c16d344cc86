Current mirror ratio testbench
* Read the case input currents and ratios from the file that make writes
.include $ROOT/build/bench/params.sp

* Feed the supply
vsupply vdd 0 {vdd}

* Feed the NMOS mirror's input current into IN
xmirror_n4 in_n4 out_n4 0 0 mirror_n4
iin_n4 vdd in_n4 {mirror_n4_iin}

* Hold OUT1 at the voltage of IN and measure its current
ehold_n4 hold_n4 0 in_n4 0 1
vout_n4 hold_n4 out_n4 0

* Draw the PMOS mirror's input current out of IN
xmirror_p8 in_p8 out_p8 vdd vdd mirror_p8
iin_p8 in_p8 0 {mirror_p8_iin}

* Hold OUT1 at the voltage of IN and measure its current
ehold_p8 hold_p8 0 in_p8 0 1
vout_p8 out_p8 hold_p8 0

* Compare each output with N times the input
bdev_n4 dev_n4 0 v = (i(vout_n4) / (mirror_n4_ratio * mirror_n4_iin) - 1) * 100
bdev_p8 dev_p8 0 v = (i(vout_p8) / (mirror_p8_ratio * mirror_p8_iin) - 1) * 100

.control
op

* Print the ratio errors under one name and under each cell's name
let n4_err = abs(v(dev_n4))
let p8_err = abs(v(dev_p8))
echo "ratio_err_pct = $&n4_err"
echo "ratio_err_pct = $&p8_err"
echo "mirror_n4_ratio_err_pct = $&n4_err"
echo "mirror_p8_ratio_err_pct = $&p8_err"

* Print ratio_dev_pct for mirror_n4 alone, because a statistic row takes one value a run
let n4_dev = v(dev_n4)
let p8_dev = v(dev_p8)
echo "ratio_dev_pct = $&n4_dev"
echo "mirror_n4_ratio_dev_pct = $&n4_dev"
echo "mirror_p8_ratio_dev_pct = $&p8_dev"
.endc
.end
