Divider ladder ratio testbench
* Read the case's top voltage and unit count from the file that make writes
.include $ROOT/build/bench/params.sp

* Hold T0 and B at ground and the top tap at the case's voltage. The
* instance lists the default case's 40 units, so a case of another count
* fails the run on its node count instead of reading the wrong taps.
vtop top 0 {ladder_rppd_vtop}
xladder_rppd 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ top 0 ladder_rppd

* Pass the unit count to the control section
vunits units 0 {ladder_rppd_units}

.control
op
let units = v(units)
let vtop = v(top)

* Print each inner tap's error against its share of the top voltage
let tap = 1
while tap < units
  let error = abs(v(t$&tap) / (tap / units * vtop) - 1) * 100
  echo "ratio_err_pct = $&error"
  let tap = tap + 1
end

* Print the ladder's current in uA
let current = -i(vtop) * 1e6
echo "ladder_rppd_current_ua = $&current"

* Print the signed error of the middle tap once a run, for the mismatch row
let middle = floor(units / 2)
let deviation = (v(t$&middle) / (middle / units * vtop) - 1) * 100
echo "ladder_rppd_beta_dev_pct = $&deviation"
.endc
.end
