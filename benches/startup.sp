Regulator start-up testbench
* Feed the regulator with an ideal reference and tie VSENSE to VOUT at the
* load. There is no load, so nothing but the divider and the control device
* discharges VOUT once the pass device has overcharged it.
vsupply vin 0 pwl(0 0 1u 2.7)
vref vref 0 0.6
xldo vin 0 vref vout vout ldo

* Give no .ic or .nodeset. Every run starts from the operating point at
* VIN = 0 V, so the bias core must start by itself on every ramp.
.control

* Ramp VIN from 0 V to its final value and run 100 us past the ramp's end,
* about three times as long as the power-up hold takes to release. Cap the
* time step at 20 ns for the short ramps, whose hold releases after the
* ramp, and at 200 ns for the long ones.
foreach ramp 1u 10u 100u 1m
  foreach vfinal 2.7 3.6
    alter @vsupply[pwl] = [ 0 0 $ramp $vfinal ]
    let stop = $ramp + 100u
    let step = 20n + 180n * ($ramp gt 10u)
    tran 1n $&stop 0 $&step

    * Measure the peak and the value at the last sample
    meas tran peak max v(vout)
    let final = v(vout)[length(time) - 1]

    * Void the run unless VOUT has come up to its window by the end
    meas tran reached when v(vout) = 1.176 rise = 1

    * Measure the time from VIN passing 2.7 V to the last sample outside
    * 2 % of the final value. A VOUT that has settled before reads 0.
    let passing = $ramp * 2.7 / $vfinal
    let outside = (abs(v(vout) - final) gt 0.02 * final)
    let last = vecmax(time * outside)
    let late = last - passing
    let settle = 1e6 * abs(late) * (late gt 0)

    * Print the point and its figures
    echo "point ramp $ramp vin $vfinal"
    echo "peak_v = $&peak"
    echo "startup_us = $&settle"
    echo "vout_end_v = $&final"
  end
end

* Step VIN in 1 us in three ways, each to 2.7 and 3.6 V. The first two
* reach 1.1 V and 1.5 V from 0 V in 10 us and hold them for 70 us, when the
* bias core is still off at 1.1 V at most corners and the regulator is in
* shallow dropout at 1.5 V. The third dips from 2.7 V to 1.1 V for 40 us,
* which leaves the core running and the regulator in deep dropout. The core
* also starts at 1.1 V by itself, given 70 to 300 us. Cap the time step at
* 20 ns, which reads the peak after a step within 0.2 mV of a 2 ns cap.
foreach case 1 2 3
  foreach vfinal 2.7 3.6
    if $case = 1
      alter @vsupply[pwl] = [ 0 0 10u 1.1 80u 1.1 81u $vfinal ]
      let stop = 140u
      set label = "step from 1.1"
    end
    if $case = 2
      alter @vsupply[pwl] = [ 0 0 10u 1.5 80u 1.5 81u $vfinal ]
      let stop = 140u
      set label = "step from 1.5"
    end
    if $case = 3
      alter @vsupply[pwl] = [ 0 0 10u 2.7 70u 2.7 71u 1.1 110u 1.1 111u $vfinal ]
      let stop = 170u
      set label = "dip to 1.1"
    end
    tran 1n $&stop 0 20n

    * Measure the peak over the whole run and the value at its last sample
    meas tran peak max v(vout)
    let final = v(vout)[length(time) - 1]

    * Void the run unless VOUT ends inside its window
    let inside = (final ge 1.176) * (final le 1.224)
    if $&inside = 0
      echo "startup: VOUT ends at $&final V after the $label, outside 1.176 to 1.224 V"
      let void = no_such_vector_so_the_run_is_void
    end

    * Print the point and its figures
    echo "point $label vin $vfinal"
    echo "peak_v = $&peak"
    echo "vout_end_v = $&final"
  end
end
.endc
.end
