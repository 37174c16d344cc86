Regulator load step testbench
* Feed the regulator with an ideal reference and tie VSENSE to VOUT at the load
vsupply vin 0 2.7
vref vref 0 0.6
xldo vin 0 vref vout vout ldo

* Step the load from 0.1 mA to 10 mA at 5 us and back at 25 us, each with a
* 1 us edge. The run starts from the operating point at 0.1 mA, so 5 us
* before the first edge is enough, and 20 us after each edge lets VOUT settle.
* The sink turns into a resistor below 100 mV, so that a collapsing output
* cannot be pulled far below 0 V. iload sets the current through a 1 ohm
* resistor, read by bload.
iload 0 load_set pwl(0 0.1m 5u 0.1m 6u 10m 25u 10m 26u 0.1m)
rload_set load_set 0 1
bload vout 0 i = v(load_set) * (v(vout) > 0.1 ? 1 : max(v(vout), 0) / 0.1)

.control
foreach vin 2.7 3.6
  alter vsupply dc = $vin

  * Cap the step at 2 ns, because the local loop crosses at up to about
  * 90 MHz. A larger print step under the same cap gives the same figures
  * and runs no faster.
  tran 2n 46u

  * Measure VOUT from the first edge to the end
  meas tran vout_min min v(vout) from=5u
  meas tran vout_max max v(vout) from=5u

  * Measure the dip after the rising edge and the peak after the falling edge
  meas tran before_rise find v(vout) at=5u
  meas tran low_after_rise min v(vout) from=5u to=25u
  meas tran before_fall find v(vout) at=25u
  meas tran high_after_fall max v(vout) from=25u
  let undershoot = 1000 * (before_rise - low_after_rise)
  let overshoot = 1000 * (high_after_fall - before_fall)

  * Measure each settling time from the start of its edge to the last sample
  * outside 1 % of the value that VOUT holds at the end of its interval. A
  * VOUT that never leaves the band reads 0. Write gt, ge and le, because
  * ngspice takes > and < in a control line as redirections.
  meas tran end_value find v(vout) at=46u
  let outside_rise = (abs(v(vout) - before_fall) gt 0.01 * before_fall) * (time ge 5u) * (time le 25u)
  let outside_fall = (abs(v(vout) - end_value) gt 0.01 * end_value) * (time ge 25u)
  let last_rise = vecmax(time * outside_rise)
  let last_fall = vecmax(time * outside_fall)
  let settle_rise = (last_rise gt 5u) * 1e6 * (last_rise - 5u)
  let settle_fall = (last_fall gt 25u) * 1e6 * (last_fall - 25u)

  * Print the point and its figures
  echo "point vin $vin"
  echo "vout_min_v = $&vout_min"
  echo "vout_max_v = $&vout_max"
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
  echo "settle_rise_us = $&settle_rise"
  echo "settle_fall_us = $&settle_fall"
end
.endc
.end
