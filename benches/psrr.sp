Regulator supply gain testbench
* Feed the regulator with an ideal reference and tie VSENSE to VOUT at the load.
* VIN holds 3.3 V and carries the AC magnitude of 1.
vsupply vin 0 dc 3.3 ac 1
vref vref 0 0.6
xldo vin 0 vref vout vout ldo

* Sink the load current from VOUT. The sink turns into a resistor below
* 100 mV, so that an operating point search cannot pull VOUT far below 0 V.
* iload sets the current through a 1 ohm resistor, read by bload.
iload 0 load_set dc 0
rload_set load_set 0 1
bload vout 0 i = v(load_set) * (v(vout) > 0.1 ? 1 : max(v(vout), 0) / 0.1)

* Give no .nodeset or .ic, so that a bias core that stays off shows as a
* failed point
.control
* Run on one thread, so that each run holds one core
set num_threads = 1

foreach load 0 10m
  alter iload dc = $load
  ac dec 10 10 1g

  * Measure the supply gain at 10 Hz, 10 kHz and 1 MHz. Send the lines that
  * meas prints to /dev/null, so that each figure is printed once under its
  * own name. A failed meas still prints its error.
  let gain_db = db(v(vout) / v(vin))
  meas ac gain_10 find gain_db at=10 > /dev/null
  meas ac gain_10k find gain_db at=10k > /dev/null
  meas ac gain_1m find gain_db at=1meg > /dev/null

  * Find the highest gain from 1 MHz up and the frequency of its point.
  * Push the points below 999 kHz down by 1000 dB, so that the point at
  * 1 MHz counts whatever its last digit. Write ge and lt, because ngspice
  * takes > and < in a control line as redirections.
  let hertz = real(frequency)
  let above = gain_db - 1000 * (hertz lt 999k)
  let peak_db = vecmax(above)
  let peak_hz = vecmax(hertz * (above ge peak_db))

  * Print the point and its figures
  echo "point load $load"
  echo "vout_vin_10_db = $&gain_10"
  echo "vout_vin_10k_db = $&gain_10k"
  echo "vout_vin_1m_db = $&gain_1m"
  echo "peak_above_1m_db = $&peak_db"
  echo "peak_above_1m_hz = $&peak_hz"
end
.endc
.end
