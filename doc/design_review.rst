Design review
=============

This table lists each weakness found in the plan before design began, what
the plan does about it, and what catches it now. You use it to see
which test or signoff run covers a finding, or which part still has to be
built before one can. The design review of the plan found R1 to R13, and each
of them was fixed in the plan before any design work started. Cases S1 to S5
come from a second reading of the plan and the specification. Nothing was
simulated for them, so each one is stated here as a rule that its part must
meet when it is built.

Most parts are not built yet. For those, the Covered by column gives the key
in the pending list, signoff/pending, under which the missing part stands.
``make test`` prints that list last.

Findings of the first review
----------------------------

R1 to R9 are serious and R10 to R13 are minor, as the design review classes
them.

.. list-table:: Findings R1 to R13
   :header-rows: 1
   :widths: 16 8 28 28 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1. The error amplifier cannot drive the pass gate
     - serious
     - A PMOS pair with an NMOS mirror load stays below about 0.6 V plus VSG,
       while the pass gate must come within 0.3 V of VIN at no load, so a
       one-stage loop regulated at only one of its twelve points.
     - A second, inverting stage swings the gate from 0.05 V to VIN - 0.3 V
       and gives at least 50 dB from VSENSE to the gate (the plan, section
       The regulator).
     - ldo:\* (row vout at VIN 3.6 V with no load, and row load_reg, first on
       the schematic)
   * - R2. The planted faults differ from the specification
     - serious
     - With beta = 0.5 the two divider halves are equal, so swapping them
       changes nothing and could never be caught, and two specified faults
       were missing while Cc was only cut to a tenth.
     - The plan plants the five specified faults with the ring gap, the
       dropped dummies and the sign flip in the post script, and adds the Cc
       fault only after a simulation shows that the loop then misses 45 deg.
     - giesta:fault:pass_quarter, giesta:fault:divider_skew,
       giesta:fault:cc_deleted (with its simulation),
       giesta:fault:ring_removed_ldo, giesta:fault:ring_removed_bias,
       giesta:fault:pair_short_lvs, giesta:fault:pair_short_vout,
       giesta:fault:ring_gap, giesta:fault:pair_dummies,
       giesta:fault:regulation_sign
   * - R3. The layout check would find every n-well ring open
     - serious
     - The kit's ntap1 draws no nSD, so a check that looks for Activ with pSD
       or nSD finds no N tap at all.
     - An N tap is Activ inside NWell not covered by pSD, and a P tap is
       Activ with pSD outside NWell (the plan, section Layout check).
     - giesta:check:matching
   * - R4. The layout check would pass a flattened block
     - serious
     - A block assembled from bare PCells holds no mirror or pair subcell, so
       the check found nothing and exited 0, and a case with no dummies
       passed as well.
     - Primitives stay named subcells, the expected instances come from the
       block's netlist, a missing instance or a GDS with none exits 1, and
       each matched row needs a dummy at each end.
     - tests/test_primitives.py refuses a mirror with dummies = 0. The check
       itself stands under giesta:check:matching, and its faults under
       giesta:fault:ring_removed_ldo and giesta:fault:ring_removed_bias.
   * - R5. The compensation cannot be built on chip, and the model misses its
       factor of 2
     - serious
     - A dominant output pole in the style of the dissertation's eq. 4.23
       needs about 0.3 uF on VOUT, and a model without Cc misses the probe's
       unity-gain frequency because gm_pass moves about 147 times across the
       three loads.
     - Miller Cc from VOUT to the pass gate makes the gate pole dominant after
       the thesis, section 5.3.2, and the model keeps eq. 4.10's form with the
       Miller capacitance, the second stage and the right-half-plane zero.
     - giesta:study:openloop
   * - R6. CI would run far past 60 minutes
     - serious
     - Each spec fault reruns its row at every corner, so 45 corners at three
       temperatures came to 143 to 176 minutes on 2 cores.
     - CI runs the short form of 7 corners, ldo_full runs with
       ``make signoff-full`` before each release, the decks keep their points
       few, and the budget table counts the faults (the plan, section CI and
       budgets).
     - The wall time that .ci/run prints covers what is built now. The budget
       table is corrected once the first extracted regulator's runs are
       timed, under ldo:\*.
   * - R7. The quiescent current budget fails at the worst corner
     - serious
     - With the budget set at tt 27 C, the core's rise of 1.48 times and a
       rhigh divider's rise of 1.68 times at ss, res bcs, 125 C gave 68 uA
       against the 60 uA limit.
     - The budget is set at the worst corner, and the bias block puts no
       absolute window on its core current.
     - ldo:\* (row iq at ss, bcs, 125 C)
   * - R8. The dropout sizing has no margin
     - serious
     - The dropout row reads VIN near 1.55 V, where 600 um of pass device gave
       only 8.1 mA at a 0.2 V gate at ss 125 C before strap resistance, and a
       stacked bias core at ss -40 C needed 1.5 to 1.9 V.
     - The pass array is sized at ss 125 C and VIN 1.55 V with the driver's
       lowest gate level and its straps, and the bias, amplifier and driver
       work from VIN 1.5 V at every corner.
     - ldo:\* (row dropout at ss 125 C and ss -40 C) and
       giesta:primitive:pass_array
   * - R9. Start-up is checked at one ramp rate
     - serious
     - A start-up circuit that works only on a fast VIN ramp would pass every
       DC and AC row.
     - Both blocks start from 0 V at ramps of 1 us, 10 us, 100 us and 1 ms,
       and no DC testbench puts a .nodeset on the bias core.
     - giesta:ldo:startup and giesta:bias:startup, with the DC rows under
       ldo:\* and bias:\*
   * - R10. PSRR sign
     - minor
     - The thesis's eq. 5.3 defines PSRR as circuit gain over supply gain,
       but the plan printed the supply gain 20 log10 abs(vout/vin) as PSRR.
     - The testbench prints the supply gain under its own name, and the
       datasheet gives both figures.
     - giesta:ldo:supply_gain_10k, giesta:ldo:supply_gain_1m and
       giesta:views:datasheet
   * - R11. laygo2 has no Design export
     - minor
     - laygo2 0.6.9 writes templates to YAML but cannot export a whole
       Design.
     - The JSON export of instances, wires, vias and pins is the project's
       own code, with tests.
     - tests/test_export.py
   * - R12. A load step can drive VOUT below 0 V
     - minor
     - An ideal current sink pulled the stand-in's output to -6 V, and the
       dissertation's eq. 4.6 gives 100 V for 10 mA over 1 us into 100 pF.
     - The load turns into a resistor below 100 mV, and the estimate reports
       a collapse instead of a figure in millivolts.
     - giesta:ldo:undershoot and giesta:study:transient
   * - R13. The divider's mismatch uses up the VOUT window
     - minor
     - A minimum-width rhigh ladder gave 0.5 % sigma, which is 6 mV at VOUT.
     - The ladder uses at least 800 um2 of rhigh, or rppd.
     - ldo:\* (row vout_mismatch over 40 samples) and giesta:primitive:ladder

Cases from the second review
----------------------------

The Fix column states the requirement that the part must meet. The remedy
that the second reading suggested is only one way to meet it.

.. list-table:: Cases S1 to S5
   :header-rows: 1
   :widths: 16 8 30 28 18

   * - Case
     - Status
     - Failing case
     - Fix
     - Covered by
   * - S1. Fast power-up drives VOUT to about 2.8 V
     - not built yet
     - With no load and VIN ramped to 3.6 V in 1 us, Cc holds the pass gate
       near VOUT, the pass device charges VOUT like a diode to about 2.8 V,
       and only the 150 kohm divider drains it back to 1.2 V, in about 21 us
       with Cc and C_out both on VOUT, so the start-up row passes with no
       limit on the peak.
     - The start-up testbench reports peak VOUT and fails above a stated
       ceiling, and the pass gate is held at VIN until the bias and the
       amplifier work.
     - ldo:spec:startup_peak
   * - S2. The Miller capacitor on the pass gate cannot give both phase margin
       at no load and supply gain
     - not built yet
     - At no load the pass device's gm of about 0.23 mS puts the output pole
       near 0.37 MHz and the right-half-plane zero near 0.52 MHz, and a loop
       slowed below 0.18 MHz for 45 deg leaves a supply gain of about -25 dB
       at 10 kHz and 0 dB at 1 MHz against limits of -40 dB and -20 dB.
     - The compensation gives 45 deg at no load and meets both supply-gain
       rows at once, shown on the schematic before layout.
     - ldo:spec:phase_margin and giesta:ldo:supply_gain_10k
   * - S3. Load release overshoots because 8 uA lifts the pass gate
     - not built yet
     - When the load falls from 10 to 0.1 mA in 1 us, the gate of the 800 um
       pass device must rise about 0.5 V, but 8 uA x 1 us / 70 pF moves it
       only about 0.11 V against VOUT, and even 25 uA with all the spare
       worst-corner current gives only 0.36 V, so VOUT overshoots far past
       the 60 mV limit.
     - The overshoot for that step stays within its limit at every corner of
       the row, shown by the load-step testbench on the schematic before
       layout.
     - giesta:ldo:overshoot
   * - S4. The MIM capacitors need almost twice the area limit
     - not built yet
     - Cc of 70 pF and C_out of 100 pF at 1.5 fF/um2 need about
       113,000 um2 of MIM, against a 60,000 um2 bounding box that holds at
       most 90 pF, and an unmet area row in the pending list blocks the
       release.
     - Cc and C_out are budgeted together so that their MIM fits the area
       row with the rest of the regulator, and phase margin and load step are
       shown with that total on the schematic before layout.
     - giesta:ldo:area
   * - S5. The bias block does not say whether its outputs source or sink
     - not built yet
     - The plan gives the bias block no port table or current direction, so
       NMOS sinks would pass the iout_range row on magnitudes while the iq
       row, which subtracts the outputs from the current into VIN, reads
       about 40 uA (8 x 5 uA) too low with no limit to fail.
     - The bias block's port table states that each output sources current
       from VIN, and the testbench checks the sign of every output current.
     - bias:spec:iout_range

As each part is built, its row in these tables is updated to name the test or
signoff run that now covers it.
