Design review
=============

This table lists each weakness found in the plan before design began, what
the plan does about it, and what catches it now. You use it to see
which test or signoff run covers a finding, or which part still has to be
built before one can. The design review of the plan found R1 to R13, and each
of them was fixed in the plan before any design work started. A second review
of the regulator's rewritten section found R14 to R19, and a third review of
its output stage found R20 to R23. Cases S1 to S5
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
     - A second, inverting stage swings the gate from 0.05 V to VIN - 0.3 V.
       The gain from VSENSE to the gate, first set at 50 dB, is now at least
       60 dB after R17.
     - The output stage is now a folded flipped follower at the pass gate,
       which swings G from 0.079 V in dropout to 3.10 V with no load at VIN
       3.6 V (scratch operating points described in doc/ldo.rst). The row
       vout/schematic holds VOUT at VIN 3.6 V with no load at every corner of
       the short form. Row load_reg stands under ldo:spec:load_reg until the
       dc testbench exists.
   * - R2. The planted faults differ from the specification
     - serious
     - With beta = 0.5 the two divider halves are equal, so swapping them
       changes nothing and could never be caught, and two specified faults
       were missing while Cc was only cut to a tenth.
     - The plan plants the five specified faults with the ring gap, the
       dropped dummies and the sign flip in the post script, and adds the Cc
       fault only after a simulation shows that the loop then misses 45 deg.
     - The ring gap and the dropped dummies are planted in the primitives as
       the faults pair_ring_gap and pair_dummies_dropped of
       signoff/primitives.toml, with the NMOS mirror's ring removed as
       mirror_ring_removed, and signoff's faults check runs them. The
       regulator's schematic carries cm_deleted and divider_skew in
       signoff/ldo.toml. With the Miller capacitor Cm deleted, every one of
       the 126 phase margin values of the schematic misses 45 deg, at 1.5 to
       42.8 deg (``signoff run signoff/ldo.toml`` at commit 686b42e,
       2026-12-25). pass_quarter cuts the pass array's case to a quarter
       and must fail dropout, which it does at all 21 points of the short
       form (640 to 1198 mV), and regulation_sign flips the sign of the load
       regulation in the dc post script, which ``make test-dc`` must catch.
       The pass array's fault on the extracted regulator stands under
       giesta:fault:pass_quarter, and the rest under
       giesta:fault:ring_removed_ldo, giesta:fault:ring_removed_bias,
       giesta:fault:pair_short_lvs and giesta:fault:pair_short_vout.
   * - R3. The layout check would find every n-well ring open
     - serious
     - The kit's ntap1 draws no nSD, so a check that looks for Activ with pSD
       or nSD finds no N tap at all.
     - An N tap is Activ inside NWell not covered by pSD, and a P tap is
       Activ with pSD outside NWell.
     - tests/test_matching.py, where a closed kit ntap1 ring (mirror_p8) and
       a closed kit ptap1 ring (mirror_n4) pass, the same rings with one gap
       fail, and a ptap ring turned N type fails. ``make check-layout`` runs
       the check on both mirrors and both pairs in ``make test``.
   * - R4. The layout check would pass a flattened block
     - serious
     - A block assembled from bare PCells holds no mirror or pair subcell, so
       the check found nothing and exited 0, and a case with no dummies
       passed as well.
     - Primitives stay named subcells, the expected instances come from the
       block's netlist, a missing instance or a GDS with none exits 1, and
       each matched row needs a dummy at each end.
     - tests/test_primitives.py refuses a mirror or pair with dummies = 0.
       tests/test_matching.py fails a GDS with no instance, a missing and an
       extra instance and a row with a dummy at one end only. The faults
       mirror_ring_removed and pair_dummies_dropped run in signoff's faults
       check of the primitives. The ring-removed faults of the blocks stand
       under giesta:fault:ring_removed_ldo and
       giesta:fault:ring_removed_bias.
   * - R5. The compensation cannot be built on chip, and the model misses its
       factor of 2
     - serious
     - A dominant output pole in the style of the dissertation's eq. 4.23
       needs about 0.3 uF on VOUT, and a model without Cc misses the probe's
       unity-gain frequency because gm_pass moves about 147 times across the
       three loads.
     - The dominant pole stays internal after the thesis, section 5.3.2. The
       first fix, Miller Cc from VOUT to the pass gate, failed in a later
       probe and in S2 and S4, so the scheme is now chosen by a pole analysis
       of the schematic with Cc and C_out at 50 pF or less together (R14 to
       R16), and the model is written for the scheme chosen.
     - giesta:study:openloop for the dissertation's model. The model of the
       loop as built, giesta.study.poles, lies within 5 % of the probe's
       unity-gain frequency at 0, 1 and 10 mA (tests/test_poles.py), and its
       analysis is in doc/ldo.rst. The row phase_margin/schematic holds
       52.7 deg or more with Cm of 2.0 pF, Cs of 6.0 pF and C_out of 41.9 pF,
       49.96 pF together, and C1 of 13.5 pF (signoff run at commit aa9cb8e).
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
     - Row iq/schematic, from the dc testbench at every point of the short
       form. The most is 56.3 uA at ss_rbcs_cbcs, 125 C and VIN 3.6 V
       (``signoff run signoff/ldo.toml`` at commit aa9cb8e, 2026-12-25),
       and doc/ldo.rst gives the branches there from giesta.study.budget.
       The extracted regulator stands under ldo:\*.
   * - R8. The dropout sizing has no margin
     - serious
     - The dropout row reads VIN near 1.55 V, where 600 um of pass device gave
       only 8.1 mA at a 0.2 V gate at ss 125 C before strap resistance, and a
       stacked bias core at ss -40 C needed 1.5 to 1.9 V.
     - The pass array is sized at ss 125 C and VIN 1.55 V with the driver's
       lowest gate level and its straps, and the bias, amplifier and driver
       work from VIN 1.5 V at every corner.
     - Row dropout/schematic at every point of the short form: 324.2 mV at
       most, at ss_rbcs_cbcs and 125 C, and 267.3 and 268.5 mV at the two ss
       corners at -40 C (``signoff run signoff/ldo.toml`` at commit 05314e3,
       2026-12-25). In scratch dc sweeps of VIN in the same steps, the bias
       core's unit current at VIN 1.5 V equalled its value at 2.7 V at both
       ss corners at -40 and 125 C. The extracted regulator stands under
       ldo:\*. The pass device alone is covered by the project's row
       pass_current in signoff/primitives.toml, which holds pass_ldo (848 um
       at 0.45 um) to 10 mA or more at S 1.55 V, G 0.1 V and D 1.176 V, with
       its extracted straps, at every corner and temperature, and by the row
       pass_strap, which holds the straps below 1 ohm.
   * - R9. Start-up is checked at one ramp rate
     - serious
     - A start-up circuit that works only on a fast VIN ramp would pass every
       DC and AC row.
     - Both blocks start from 0 V at ramps of 1 us, 10 us, 100 us and 1 ms,
       and no DC testbench puts a .nodeset on the bias core.
     - The regulator's start-up testbench benches/startup.sp ramps VIN in
       1 us, 10 us, 100 us and 1 ms to 2.7 and 3.6 V with no .ic or .nodeset,
       and a ramp after which VOUT never reaches 1.176 V voids its run. The
       bias core started on every ramp at all 21 corners and temperatures of
       the short form, and the start-up time is 29.6 us at most against the
       50 us of row startup (doc/ldo.rst, Start-up). The bias block stands
       under giesta:bias:startup and bias:\*.
   * - R10. PSRR sign
     - minor
     - The thesis's eq. 5.3 defines PSRR as circuit gain over supply gain,
       but the plan printed the supply gain 20 log10 abs(vout/vin) as PSRR.
     - The testbench prints the supply gain under its own name, and the
       datasheet gives both figures.
     - benches/psrr.sp prints the supply gain under the names
       vout_vin_10k_db and vout_vin_1m_db, and tests/test_psrr_bench.py holds
       its figure at 10 Hz to the slope of a dc sweep of VIN within 2 dB
       (0.02 dB apart at tt and 27 C). doc/ldo.rst gives the PSRR of the
       thesis's eq. 5.3 as 6 dB less the supply gain. The datasheet stands
       under giesta:views:datasheet.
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
     - The tran testbench, benches/tran.sp, draws its load through that sink,
       and tests/test_tran_bench.py shows that a collapsing stand-in reads a
       small positive VOUT. The estimate stands under giesta:study:transient.
   * - R13. The divider's mismatch uses up the VOUT window
     - minor
     - A minimum-width rhigh ladder gave 0.5 % sigma, which is 6 mV at VOUT.
     - The ladder uses at least 800 um2 of rhigh, or rppd.
     - ldo:\* (row vout_mismatch over 40 samples). The default ladder
       ladder_rppd has 826 um2 of rppd body, and the project's stretch row
       ladder_spread reads a sigma of 0.062 % at its middle tap over 40
       mismatch samples at tt and 27 C (make test on the merge of the
       primitive branches, 2026-12-25).

Findings of the second review of the regulator
----------------------------------------------

The regulator's section of the plan was rewritten after feasibility probes
at tt and 27 C, and one more reading of the requirements and the whole plan
found R14 to R19. R14 to R18 are serious and R19 is minor. The regulator's
schematic now exists, and its loop, load-step and open-sense rows run on it.
Its layout and its dc, psrr and start-up testbenches do not exist yet.

.. list-table:: Findings R14 to R19
   :header-rows: 1
   :widths: 16 8 28 28 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14. A loop probe at the divider tap misses the compensation loop
     - serious
     - With Cc from VOUT into the mirror's diode node, a probe at the divider
       tap read about 120 deg because the Cc path stayed closed, while a break
       at the pass gate read -52 deg and a transient oscillated.
     - Every feedback path from the output starts at VSENSE, so the probe
       between VOUT and VSENSE cuts them all. A second probe at the pass gate
       must agree within 5 deg, and a load step is the large-signal check.
     - The row phase_margin/schematic of ``signoff run signoff/ldo.toml``, at
       every corner and temperature of the short form. The stretch row
       probe_agreement (benches/probes.py) probes the loop at the pass gate
       as well, and tests/test_ldo_loop.py holds both probes to 5 deg at 0,
       1 and 10 mA and shows that 2 pF added from VOUT into G or into Q parts
       them by up to 31.4 or 12.0 deg. tests/test_ldo_schematic.py refuses any
       instance on VOUT but the pass device, C_out and the clamp. The load
       step is held to 1.08 to 1.32 V by the binding rows step_low/schematic
       and step_high/schematic (1.1172 and 1.3050 V at worst), and the
       stretch rows undershoot and overshoot stand under giesta:ldo:undershoot
       and giesta:ldo:overshoot.
   * - R15. A capacitor from VSENSE to the first stage's output makes positive
       feedback
     - serious
     - Behind a common-source driver into a replica diode, the path from the
       first stage's output to VOUT does not invert, so 10 pF from VSENSE
       acts as about -440 pF, a right-half-plane pole.
     - The capacitor goes to a node whose path to VOUT inverts, or the driver
       is made non-inverting, and a DC run shows the sign.
     - Cm runs from VSENSE to the pass gate G and Cs from VSENSE to the fold
       node Q, and the path from each to VOUT inverts. tests/test_ldo_loop.py
       forces 1 uA into G and into Q and out of them with the loop closed, at
       no load and at 10 mA, and VOUT falls by about 0.1 mV when either is
       pushed up and rises when it is pulled down. The row
       phase_margin/schematic and the fault cm_deleted of signoff/ldo.toml
       cover the loop.
   * - R16. The driver's minimum current is mirrored into the pass device
     - serious
     - A replica diode as the gate's only pull-up copies its minimum current
       into the pass device, 20 uA for 2 uA at a ratio of 10, which the
       divider cannot sink, so VOUT climbs toward VIN at no load.
     - The minimum current flows in a low-impedance pull-up that is not
       mirrored, sized at ff and 125 C, with its worst-corner current in the
       budget.
     - The pass gate's pull-up is the PMOS source xsrc of the folded flipped
       follower, a current source whose current is not a copy of the pass
       device's. The row vout/schematic holds VOUT at no load at every
       corner. Row iq/schematic reads 56.3 uA at most (``signoff run
       signoff/ldo.toml`` at commit aa9cb8e, 2026-12-25).
   * - R17. 50 dB from VSENSE to the gate is too little for load regulation
     - serious
     - The gate moves 0.18 V between 10 uA and 1 mA even in weak inversion at
       125 C, so 50 dB gives 0.58 to 0.96 mV/mA against 0.5 mV/mA.
     - At least 60 dB, checked with an operating-point sweep over corners.
     - Row load_reg/schematic reads 0.0044 mV/mA at most over the short
       form (``signoff run signoff/ldo.toml`` at commit 05314e3,
       2026-12-25). The stretch row loop_gain_dc/schematic prints the loop
       gain at 10 Hz, 60.3 dB or more at every load and point of the short
       form, the least with no load at ff_rbcs_cbcs and 125 C, and 97.1 dB
       or more at 1 and 10 mA.
   * - R18. The CI budget had no real margin
     - serious
     - With the measured run times instead of targets, the budget came to 56
       to 60 minutes against 60.
     - The budget uses measured times, each bench is timed on its first
       schematic and extracted runs, and a projection past 50 minutes on 2
       cores reopens the plan before more benches are added.
     - Every testbench of the schematic, dc and tran included, is timed on
       one core in doc/ldo.rst (Run times), which projects about 22 minutes
       of CI on 2 cores today and about 40 minutes with the start-up, supply
       gain, extractions and extracted runs still to come. CI's wall time is
       printed by .ci/run. The extracted runs stand under ldo:\*.
   * - R19. Moving the divider tap by one unit may not fail the VOUT row
     - minor
     - With 120 units, one unit moves VOUT to 1.2203 or 1.1803 V, inside the
       1.176 to 1.224 V window.
     - The ladder has 40 units or fewer, so one unit moves VOUT by about 5 %.
     - The fault divider_skew of signoff/ldo.toml moves the tap from T20 to
       T21 on the schematic, and the row vout must fail. The ladder generator
       refuses more than 40 units (tests/test_ladder.py), and the default
       ladder has 40.

Findings of the third review, of the output stage
-------------------------------------------------

The replica-diode driver of the first schematic failed the load step by
volts, and the plan now names a folded flipped follower at the pass gate. A
review of that change found R20 to R23, all serious.

.. list-table:: Findings R20 to R23
   :header-rows: 1
   :widths: 16 8 28 28 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20. Power-up or dropout recovery may leave the first stage saturated
       high
     - serious
     - Once the hold releases the gate with VOUT at 0 V, V1 sits at its top,
       the control device is off, and the cascode pulls G down, so VOUT could
       run past 1.32 V.
     - The start-up testbench adds 1 us steps of VIN from 1.1 V and from 1.5 V
       to 2.7 and 3.6 V under startup_peak.
     - The power-up hold holds V1 at GND as well as G at VIN and releases V1
       after G, and no ramp passes 1.2748 V over the 21 corners and
       temperatures of the short form. A scratch variant that released V1
       before G peaked at 1.3626 V on a 1 us ramp at tt and 27 C. Recovery
       from dropout misses row startup_peak/schematic (listed under
       ldo:spec:startup_peak). The bias core runs at 1.1 V once it has had
       70 to 300 us there, and a step from deep dropout at 1.1 V peaks at 1.50
       to 2.16 V at all 21 points (doc/ldo.rst, Start-up). Three attempts in
       scratch netlists on 2026-12-25, at ff_rbcs_cbcs and 125 C with the core
       running at 1.1 V and a step to 3.6 V, where the design peaks at
       2.00 V: a clamp that pulls V1 down once a 1/10 replica of the control
       device carries less than a quarter of its share, 1.69 V; the same
       with 2 or 4 pF of MIM from VIN to G, 1.76 and 1.84 V; a PMOS from VIN
       to G switched on by an NMOS on Q, 1.57 V, after which the switch
       stayed on and VOUT fell to 0.53 V. G must rise about 0.6 V within
       0.1 us of the step, which needs tens of uA at G while the output
       overshoots, or a hold that engages below about 1.25 V of VIN.
   * - R21. Cutting the gate's PMOS source alone costs phase margin at no load
     - serious
     - Cs feeds the cascode's source, so Q has a pole at the cascode's gm over
       Cs, while the zero of Cs sits at the control device's gm over Cs, and
       their spacing follows the ratio of the two currents.
     - The cascode's rest current stays at least 2.5 times the control
       device's at every corner, and the two are cut together.
     - The ratio is 3.43 or more over the 21 corners and temperatures at VIN
       2.7, 3.3 and 3.6 V with no load (scratch operating points described in
       doc/ldo.rst). The row phase_margin/schematic holds 52.7 deg or more with
       no load, and the pole study places the poles at Q and VBC near 7.4 MHz
       against the zero of Cs and Cm at 1.1 MHz.
   * - R22. The CI budget left out the binding transient rows
     - serious
     - The start-up and load-step rows bind, and a start-up deck with a 5 ns
       step took 153 s for one 1 ms ramp.
     - Each start-up deck sets its step from the ramp, and the project's
       transient rows run at the corners of the locked load-step rows in CI.
     - The rows step_low and step_high run at tt_rtyp_ctyp, ss_rwcs_cwcs and
       ff_rbcs_cbcs at three temperatures, and one run of the tran testbench
       took 26 to 29 s on one core in scratch runs (doc/ldo.rst). The row
       startup_peak runs at the same nine points, and benches/startup.sp caps
       its time step at 20 ns for the steps and the short ramps and at 200 ns
       for the ramps of 100 us and 1 ms, which read the peak within 0.2 mV of
       a finer cap (doc/ldo.rst, Start-up).
   * - R23. With VSENSE left open, VOUT goes to VIN
     - serious
     - The divider pulls VSENSE to 0 V and the loop turns the pass device fully
       on.
     - A clamp that is off while VOUT equals VSENSE, and the project's binding
       row sense_open.
     - The clamp xclamp runs from VOUT into Q with its gate on VSENSE. The row
       sense_open/schematic holds VOUT at 0.660 to 0.905 V with VSENSE open
       over the short form, and the stretch row probe_agreement, 0.016 deg or
       less, shows that the clamp adds no path around the probe.

Cases of a second reading
-------------------------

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
     - met on the schematic for every ramp, missed for recovery from dropout
     - With no load and VIN ramped to 3.6 V in 1 us, Cc holds the pass gate
       near VOUT, the pass device charges VOUT like a diode to about 2.8 V,
       and only the 150 kohm divider drains it back to 1.2 V, in about 21 us
       with Cc and C_out both on VOUT, so the start-up row passes with no
       limit on the peak.
     - The start-up testbench reports peak VOUT and fails above a stated
       ceiling, and the pass gate is held at VIN until the bias and the
       amplifier work.
     - Without the hold VOUT rose to 2.844 V on a 1 us ramp to 3.6 V at tt
       and 27 C. With it the start-up testbench reads 1.2748 V at most over
       every ramp at the 21 corners and temperatures of the short
       form (doc/ldo.rst, Start-up, runs of commit 8ffd176). The row's steps
       out of dropout miss it, and it stands under
       ldo:spec:startup_peak (R20).
   * - S2. The Miller capacitor on the pass gate cannot give both phase margin
       at no load and supply gain
     - phase margin and supply gain at 10 kHz met on the schematic, supply
       gain at 1 MHz missed
     - At no load the pass device's gm of about 0.23 mS puts the output pole
       near 0.37 MHz and the right-half-plane zero near 0.52 MHz, and a loop
       slowed below 0.18 MHz for 45 deg leaves a supply gain of about -25 dB
       at 10 kHz and 0 dB at 1 MHz against limits of -40 dB and -20 dB.
     - The compensation gives 45 deg at no load and meets both supply-gain
       rows at once, shown on the schematic before layout.
     - The row phase_margin/schematic holds 52.7 deg or more with no load
       over the short form. benches/psrr.sp reads -67.8 to -60.7 dB at
       10 kHz and -14.5 to -10.9 dB at 1 MHz over the three corners of those
       rows and three temperatures (signoff run at commit aa9cb8e), so
       giesta:ldo:supply_gain_1m lists the miss at 1 MHz (doc/ldo.rst,
       Supply gain).
   * - S3. Load release overshoots because 8 uA lifts the pass gate
     - measured on the schematic, missed
     - When the load falls from 10 to 0.1 mA in 1 us, the gate of the 800 um
       pass device must rise about 0.5 V, but 8 uA x 1 us / 70 pF moves it
       only about 0.11 V against VOUT, and even 25 uA with all the spare
       worst-corner current gives only 0.36 V, so VOUT overshoots far past
       the 60 mV limit.
     - The overshoot for that step stays within its limit at every corner of
       the row, shown by the load-step testbench on the schematic before
       layout.
     - The folded flipped follower lifts G with the PMOS source's 18.4 uA at
       tt and 27 C. The binding row step_high/schematic holds VOUT at
       1.3050 V or less, while the stretch row overshoot misses 60 mV at 16
       of its 18 points, 105.0 mV at worst, under giesta:ldo:overshoot
       (signoff run at commit aa9cb8e).
   * - S4. The MIM capacitors need almost twice the area limit
     - budgeted on the schematic, no layout yet
     - Cc of 70 pF and C_out of 100 pF at 1.5 fF/um2 need about
       113,000 um2 of MIM, against a 60,000 um2 bounding box that holds at
       most 90 pF, and an unmet area row in the pending list blocks the
       release.
     - Cc and C_out are budgeted together so that their MIM fits the area
       row with the rest of the regulator, and phase margin and load step are
       shown with that total on the schematic before layout.
     - Cm, Cs and C_out come to 49.96 pF and all of the regulator's MIM to
       64.50 pF with C1 at 13.5 pF and the power-up hold's 1.01 pF, about
       42,810 um2 of unit area. The area row stands under
       giesta:ldo:area until the layout exists.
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
