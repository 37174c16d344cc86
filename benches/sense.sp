Regulator output with VSENSE open testbench
* Feed the regulator with an ideal reference and leave VSENSE open, as a
* broken sense line would. The node vsense meets only the regulator.
vsupply vin 0 3.6
vref vref 0 0.6
xldo vin 0 vref vout vsense ldo

* Sink the load current from VOUT. The sink turns into a resistor below
* 100 mV, so that an operating point search cannot pull VOUT far below 0 V.
* iload sets the current through a 1 ohm resistor, read by bload.
iload 0 load_set dc 0
rload_set load_set 0 1
bload vout 0 i = v(load_set) * (v(vout) > 0.1 ? 1 : max(v(vout), 0) / 0.1)

* Give no .nodeset or .ic, so that a bias core that stays off shows as a
* failed point
.control
foreach load 0 10m
  alter iload dc = $load
  op

  * Print the point and its output voltage
  echo "point vin 3.6 load $load"
  let vout = v(vout)
  echo "vout_open_v = $&vout"
end
.endc
.end
