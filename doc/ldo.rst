Capless regulator
=================

The regulator ``ldo`` turns VIN of 2.7 to 3.6 V into a 1.2 V output from a
0.6 V reference, for loads from 0 to 10 mA, with no capacitor outside the
chip. Its output capacitor of 41.9 pF is on chip. A folded flipped follower
at the pass gate answers a load step by itself, and a slow first stage sets
the output's DC level. A power-up hold keeps the pass device off until the
output stage's bias has settled. This release holds the regulator's schematic,
blocks/ldo.sch, and the constant-gm bias core inside it,
blocks/bias_core.sch. There is no layout yet, so signoff holds the schematic
netlist to each row of the specification as the item ROW/schematic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Use
   * - VIN
     - supply, 2.7 to 3.6 V
   * - GND
     - ground
   * - VREF
     - 0.6 V reference input
   * - VOUT
     - regulated output, 1.2 V
   * - VSENSE
     - sense input, which you must tie to VOUT at the load. It draws the
       divider's current and the control device's, about 13 uA.

VSENSE is the only node where the loop senses the output. The divider's top,
the control device and both compensation capacitors that sense the output
connect to VSENSE, never to VOUT, so a loop probe between VOUT and VSENSE
cuts every feedback path. The only devices on VOUT are the pass device, the
output capacitor and the open-sense clamp, which is off while VOUT equals
VSENSE.

Circuit
-------

The loop follows the architecture of "A Silicon Carbide Linear Voltage
Regulator for High Temperature Applications", section 4.2, made capless
after "Current Feedback-Based High Load Current Low Drop-Out Voltage
Regulator in 65-nm CMOS Technology", section 5.3.2.

- The first stage is the PMOS common-centroid pair xpair (the primitive
  pair_p, 32 um by 2 um a side, its well tied to its source) on a tail of
  two bias units, xt0 and xt1. VREF drives the side that feeds the mirror's
  diode xm3, and the divider tap FB drives the side that feeds the mirror's
  output xm4 (40 um by 4 um each). Their common drain is V1, the first
  stage's output. C1 (xc1, the primitive cap_ldo_pole, 13.5 pF) from V1 to GND
  holds the outer loop's dominant pole.
- The output stage is a folded flipped follower at the pass gate G. The
  control device xmc (PMOS, 20 um by 1 um) has its source and n-well on
  VSENSE, its gate on V1 and its drain on the fold node Q. The sink xsink
  (24 NMOS units of 4 um by 4 um) pulls more current out of Q than xmc
  brings in. Two stacked NMOS cascodes carry the difference from G down to
  Q, xcas2 (20 um by 1 um) from G to the node C2 and xcas (20 um by 1 um)
  from C2 to Q. The PMOS source xsrc (864 um by 8 um in 108 fingers)
  carries the same current from VIN into G at rest. The lower cascode's
  gate VBC is set by one bias unit xcbs into the long NMOS diode xcbd (1 um
  by 12 um), and the upper cascode's gate VB2 by one bias unit xbs2 into two
  such diodes in series, xbd2a and xbd2b.
- The PMOS source has a bias of its own, PBS. One NMOS unit xnbs on NB pulls
  a unit current through the PMOS diode xpbs (48 um by 8 um in 6
  fingers), and xsrc is 18 times xpbs, so it carries 18 unit currents at
  a lower overdrive than 18 units on PB would. At ff_rbcs_cbcs, 125 C and
  VIN 3.6 V with no load the pass gate leaves it 0.29 V, and its saturation
  voltage is 0.18 V there, against 0.28 V for the 18 units of 4 um by 4 um
  on PB that it replaced, in scratch operating points of the netlists of
  commits 33312b2 and 8e5a6d7 on 2026-12-25.
- The pass device xpass is the primitive pass_ldo, 848 um of sg13_hv_pmos
  at L 0.45 um, sized at ss and 125 C with VIN at 1.55 V.
- The divider xlad is the primitive ladder_rppd, 40 rppd units of 1.2 by
  17.2 um with the tap FB at T20 (beta = 0.5) and about 8 uA at 1.2 V.
- Cm (xcm, cap_ldo_cm, 2.0 pF) runs from VSENSE to G, and Cs (xcs,
  cap_ldo_cs, 6.0 pF) from VSENSE to Q. C_out (xco, cap_ldo_out, 41.9 pF)
  sits on VOUT.
- The clamp xclamp (PMOS, 10 um by 1 um) has its source and n-well on VOUT,
  its gate on VSENSE and its drain on Q. It conducts only when VSENSE falls
  well below VOUT.
- The bias core xcore is a beta multiplier of unit devices (4 um by 4 um)
  on 420 um of rppd. Its start-up device turns off once the core runs, and
  the start-up's pull-up then draws 68 nA or less. Its outputs PB and NB
  bias every current source of the regulator in units of about 1 uA.
- The power-up hold holds G at VIN and V1 at GND until the PMOS source's
  bias PBS has come down from VIN. The switch xhold (PMOS, 2 um by 0.45 um)
  runs from VIN to G and xv1 (NMOS, 1 um by 1 um) from V1 to GND. The gate
  of xhold is HOLD, which the NMOS xhd (0.3 um by 200 um, its gate on VIN)
  pulls down, and which 1.0 pF of MIM (xchold, cap_ldo_hold) holds low
  while VIN ramps. xhu (PMOS, 96 um by 8 um in 12
  fingers, two units of xpbs) on PBS pulls HOLD up, so it conducts only once
  PBS has come down. The inverter xinvp and xinvn, with the NMOS capacitor
  xcb (10 um by 10 um) on its output HOLDB, drives xv1. In normal operation
  HOLD sits 5 to 26 mV below VIN and both switches are off, over the seven
  corners of the short form at -40 and 125 C and VIN 2.7 and 3.6 V, in
  scratch operating points of 2026-12-25 on a copy of the netlist of commit
  bb39fd6 with the pull-down of commit 1cd2664.

Each device of several unit widths is one kit instance with ng fingers, and
no instance carries m=.

How the output stage regulates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At DC the current into G is zero, so the cascode carries the PMOS source's
current and the control device carries the sink's current less the
cascode's. The control device's current does not change with the load, so
its VSG does not change either, and VOUT sits one fixed VSG above V1. The
first stage only has to hold V1, which moved by 1 mV between no load and
10 mA in the pole study's operating point.

When the load rises, VSENSE falls, the control device's current falls, the
cascode's current rises, and G is pulled down without the first stage.
When the load falls, the cascode's current falls and the PMOS source lifts
G. G always sits above VSENSE, from 1.52 V at 10 mA and VIN 2.7 V to 3.10 V
with no load at VIN 3.6 V at tt and 27 C, so the control device's drain
cannot drive G directly, and the fold through Q and the cascode is needed.

The drive at G is class A in both directions. G falls at most at the sink's
current less the PMOS source's, about 4.9 uA at tt and 27 C, plus what Cm
and Cs carry, and rises at most at the PMOS source's current, about
18.4 uA. The cascodes' current stays 3.43 times the control device's or
more at every corner and temperature of the short form, which keeps the pole
at Q well above the zero of Cs.

The cascode is split in two because a single NMOS cascode from G to Q saw
up to 2.9 V across it with no load at VIN 3.6 V, and above about 2.2 V
its output conductance rises steeply. With G held at 3.10 V and Q at 0.32 V
at tt and 27 C, one 20 um by 1 um cascode over the sink showed 0.214 uS
at G, where the usual product of its gain and the sink's resistance gives
about 0.016 uS. Two cascodes share that voltage. The PMOS source needs its
own bias for the same reason, because it has only the pass device's VSG at
no load, 0.29 V at ff_rbcs_cbcs and 125 C. Both figures come from scratch
operating points on the netlist of 2026-12-25, which are not in the
repository.

Current budget
~~~~~~~~~~~~~~

The table gives the current into VIN by branch with no load at VIN 3.6 V,
the highest VIN of row iq. It is taken at tt and 27 C and at ss_rbcs_cbcs
and 125 C, where the dc testbench reads the most current over the short
form. ``.venv/bin/python -m giesta.study.budget`` printed it on 2026-12-25
from build/spice/ldo.spice as ``make spice`` writes it at commit 8ffd176.
The study reads the drain current of every PMOS device that draws from VIN,
and it refuses a result whose branches do not add up to the supply's
current within 0.2 %. The last column is the budget that the plan set.

.. list-table:: Current into VIN with no load at VIN 3.6 V, in uA
   :header-rows: 1
   :widths: 40 15 15 30

   * - Branch
     - tt, 27 C
     - ss_rbcs_cbcs, 125 C
     - plan, tt 27 C and worst corner
   * - bias core (xcore)
     - 3.1
     - 4.5
     - 6 and 9
   * - first stage, the tail (xt0, xt1)
     - 2.0
     - 3.0
     - 6 and 9
   * - PMOS source into G (xsrc)
     - 19.1
     - 27.7
     - 10 and 15
   * - its bias diode (xpbs)
     - 1.1
     - 1.5
     -
   * - cascode biases (xcbs, xbs2)
     - 2.0
     - 3.0
     -
   * - power-up hold (xhold, xhu, xinvp)
     - 0.6
     - 0.4
     -
   * - pass device (xpass), of which
     - 12.6
     - 16.3
     -
   * - the control device (xmc)
     - 4.6
     - 7.6
     - 4 and 6
   * - the clamp (xclamp)
     - 0.0
     - 0.0
     -
   * - the divider (xlad)
     - 8.0
     - 8.7
     - 8 and 10
   * - current into VIN
     - 40.4
     - 56.3
     - 34 and 49, against the row's 60

The PMOS source's current flows down through the two cascodes into Q, where
the sink xsink takes it together with the control device's current. The
mirror's own current and the bias branches' NMOS diodes are fed from these
PMOS branches and draw nothing more from VIN. The output stage carries about
twice the plan's current so that the load step keeps its margin at ss and
125 C, and the bias core and the first stage carry less than the plan
allowed. The total at the worst corner lies 3.7 uA inside the row's 60 uA
and 7.3 uA above the plan's 49 uA. The power-up hold's pull-down draws its
current through xhu from VIN. It is largest at a fast corner in the cold
and at VIN 3.6 V, where the core's current and so iq are lowest.

The divider's share is the pass device's current less the control
device's and the clamp's. The start-up's pull-up inside the bias core draws
68 nA or less, the largest over the corners in the bias core's
characterisation decks of 2026-12-25, which are not in the repository.

The five capacitor arrays are cases of the cap_cmim array primitive in
tests/cases/ldo.toml. The mirror, the output stage, its biases, the clamp
and the power-up hold are drawn from kit devices.

Compensation
------------

The regulator holds all of its capacitance on chip, so its output cannot be
the dominant pole at every load. At no load the pass device carries only the
divider's and the control device's current, about 13 uA, and C_out puts its
pole near 100 kHz. At 10 mA the pass device's gm is about 100 times higher
(0.319 and 34.4 mS in the pole study below).

The loops
~~~~~~~~~

When you break the loop between VOUT and VSENSE, as the loop probe does, two
paths run from VSENSE into the pass gate G.

- The local loop enters the control device xmc at its source. Its current
  passes through Q and the cascodes xcas and xcas2 into G, and the pass device xpass
  drives VOUT. Cm and Cs carry VSENSE's signal straight into G and Q. This
  loop is fast and sets the crossover, 2.8 MHz at no load and 68 MHz at
  10 mA at tt and 27 C.
- The outer loop runs through the ladder to its tap FB (beta = 0.5), through
  the pair and the mirror into V1, where C1 holds its slow pole, and on
  through the gate of xmc into the same path. It sets the output's DC level.
  Near 120 kHz its share of the loop gain falls below the local loop's,
  which gives the loop gain a zero there.

.. list-table:: Compensation capacitors at cap typ
   :header-rows: 1

   * - Instance
     - Cell
     - Value
     - Between
     - Role
   * - xc1
     - cap_ldo_pole
     - 13.5 pF
     - V1 and GND
     - the outer loop's dominant pole
   * - xcm
     - cap_ldo_cm
     - 2.0 pF
     - G and VSENSE
     - Miller capacitor across the pass device, which inverts. It splits the
       poles of G and VOUT and gives the local loop a single-pole roll-off at
       heavy load.
   * - xcs
     - cap_ldo_cs
     - 6.0 pF
     - Q and VSENSE
     - feeds VSENSE's current into the cascode's low-impedance source, which
       gives a zero near 1.0 MHz without loading G
   * - xco
     - cap_ldo_out
     - 41.9 pF
     - VOUT and GND
     - output capacitor

Cm, Cs and C_out together come to 49.96 pF (2.01, 6.01 and 41.94 pF at cap
typ), within the 50 pF of cap_cmim that the plan allows for them, and all
of the regulator's MIM, with C1's 13.53 pF and the power-up hold's
1.01 pF, to 64.50 pF.

Each capacitor that senses the output must bridge an inverting path, or it
acts as a negative capacitance. Forcing G up moves VOUT down through the pass
device. Forcing Q up lowers the cascode's current, which lets G rise, so
VOUT also falls. tests/test_ldo_loop.py forces 1 uA into G and into Q and out
of them with the loop closed, at no load and at 10 mA. VOUT falls by about
0.1 mV when either node is pushed up and rises by about as much when it is
pulled down.

The values were chosen on the schematic with scratch sweeps of Cm, Cs and
the output stage's currents at the short form's corners. A larger Cm and a
smaller Cs raise the no-load phase margin and slow the load step, and more
current in the output stage speeds the step at the cost of quiescent
current. The control device's size sets its gm, and a larger device also
speeds the step and lowers the no-load margin. C1 sets how fast V1, and
with it VOUT, can rise once the power-up hold releases. With 9 pF, VOUT
overshot to 1.324 V at ss_rwcs_cwcs and -40 C on a 1 us ramp to 3.6 V, and
with 13.5 pF or 18 pF it rose to its final value without overshoot, in
scratch runs of 2026-12-25 on the netlist of commit 1cd2664 (Start-up
below).

Why this scheme
~~~~~~~~~~~~~~~

The regulator's first schematic drove the gate with an NMOS common source
into a 1/40 replica diode of the pass device, with a capacitor from VSENSE
into the mirror's gate node. It held 49.6 deg of phase margin over the short
form, but its pass current had to grow with the load through the slow first
stage, and on a load step from 10 to 0.1 mA with a 1 us edge at tt and 27 C
VOUT rose to 2.69 V and on the step back fell to 9 mV, in a scratch
transient. Earlier probes recorded in the plan (giesta architecture, section
Compensation) and the Design review of the plan (findings R14 to R16) failed
as well. Miller compensation from VOUT to the gate behind three stages gave
-5 deg at 10 mA, and a capacitor from VOUT into the mirror's diode node kept a
loop closed around a probe at the divider tap, which read about 120 deg while
the same circuit broken at the pass gate read -52 deg.

The folded flipped follower answers the step locally, and every capacitor
that senses the output starts at VSENSE. The first stage is a plain PMOS
pair on an NMOS mirror, because V1 only sets the control device's gate. A
cascoded first stage with its own mirror currents, as in the first
schematic, drew about 6 uA more and in scratch runs left the operating
point of some loads and corners unsolved.

Poles and zeros
~~~~~~~~~~~~~~~

You run the pole-zero analysis on the schematic netlist with

.. code-block:: sh

   .venv/bin/python -m giesta.study.poles

It runs ngspice on build/spice/ldo.spice at tt, res typ, cap typ and 27 C,
with VIN at 2.7 V, VSENSE tied to VOUT and a load of 0, 1 and 10 mA sunk from
VOUT. It reads the operating point of each device of the loop, builds the
loop's small-signal admittances, breaks them between VOUT and VSENSE as the
probe does, factors the loop gain into poles and zeros, and runs the loop
probe at the same points. It writes its decks and logs to build/study/poles.
It refuses a netlist whose loop differs from the one it models, such as Cm
moved from VSENSE to VOUT. tests/test_poles.py runs the same analysis and
checks that the model's unity-gain frequency lies within a factor of 2 of
the probe's at each load.

The figures below come from that command, run on 2026-12-25 on
build/spice/ldo.spice as make spice writes it from blocks/ldo.sch and
tests/cases/ldo.toml at commit 8ffd176. Each pole and zero lies in the left
half-plane unless the table says otherwise. The poles are roots of one
coupled polynomial, so a complex pair is named after both nodes whose own
poles it joins.

.. list-table:: Poles and zeros of the loop at tt, 27 C, VIN 2.7 V
   :header-rows: 1

   * - Pole or zero
     - No load
     - 1 mA
     - 10 mA
   * - pole at V1
     - 13.5 kHz
     - 5.96 kHz, complex with G (quality factor 0.79)
     - 2.62 kHz, complex with G (quality factor 0.93)
   * - pole at G
     - 86.8 kHz, complex with VOUT (quality factor 0.58)
     - with V1
     - with V1
   * - pole at VOUT
     - with G
     - 1.58 MHz
     - 5.81 MHz
   * - zero where the local path takes over from the outer loop
     - 118 kHz
     - 118 kHz
     - 118 kHz
   * - zero of Cs and Cm
     - 1.11 MHz
     - 1.10 MHz
     - 1.10 MHz
   * - mirror pole at Y, and the zero beside it
     - 5.75 and 5.77 MHz
     - 5.75 and 5.77 MHz
     - 5.59 and 5.77 MHz
   * - poles at Q and VBC, a complex pair
     - 7.36 MHz (quality factor 0.64)
     - 7.44 MHz (quality factor 0.64)
     - 7.51 MHz (quality factor 0.63)
   * - zeros where Cm bypasses Q and VBC, a complex pair
     - 14.4 MHz (quality factor 0.62)
     - 14.1 MHz (quality factor 0.62)
     - 14.1 MHz (quality factor 0.62)
   * - tap pole at FB, single-pole fit of the ladder, and the zero beside it
     - 30.5 MHz
     - 30.5 MHz
     - 30.5 MHz
   * - zero of the pass devices' gm and Cdg - Cgd
     - 1.46 GHz, right half-plane
     - 4.97 GHz, right half-plane
     - 14.2 GHz, right half-plane
   * - DC loop gain
     - 71.0 dB
     - 104.4 dB
     - 118.2 dB

.. list-table:: Model and loop probe at tt, 27 C, VIN 2.7 V
   :header-rows: 1

   * - Load
     - Model UGF
     - Probe UGF
     - Ratio
     - Model PM
     - Probe PM
   * - No load
     - 2.88 MHz
     - 2.86 MHz
     - 1.01
     - 52.6 deg
     - 53.7 deg
   * - 1 mA
     - 22.4 MHz
     - 21.6 MHz
     - 1.04
     - 61.4 deg
     - 61.8 deg
   * - 10 mA
     - 68.5 MHz
     - 67.7 MHz
     - 1.01
     - 84.3 deg
     - 85.5 deg

The DC loop gain is close to the pass device's gm over G's conductance,
because VSENSE, held down by the outer loop, loads VOUT more heavily than
VOUT's own conductance does. The first stage's gain of 44 dB from VSENSE to
V1 therefore adds almost nothing to it. With no load the pass device's gm
is only 0.32 mS, so G must see more than 3 Mohm for 60 dB. It sees 11.3
Mohm at tt and 27 C, set by the PMOS source and the stacked cascodes, and
the stb testbench reads 60.3 dB at its worst point, no load at
ff_rbcs_cbcs and 125 C. The poles of V1, G and VOUT lie at 90 kHz or
below at every load except VOUT's at 1 and 10 mA, and two left-half-plane
zeros give back about 180 deg. The first, near 120 kHz, is where the local
path takes over from the outer loop. The second, near 1.1 MHz, is where the
currents of Cs and Cm overtake the control device's gm. The mirror's and the
tap's poles sit on zeros beside them and cancel. Most of the lag of the
poles at Q and VBC near 7 MHz comes back through the two zeros near 14 MHz,
where Cm's path around Q overtakes Cs's.

At no load VOUT's pole joins G's near 90 kHz, and the loop crosses at
2.9 MHz, where Q and VBC still lag, so the margin is about 54 deg. At 10 mA
the pass device's gm of 34 mS lifts VOUT's pole to 6 MHz, and the loop
crosses at 68 MHz with a margin of 86 deg.

How the model reads the devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

PSP prints its intrinsic capacitances (cgg, cgd, cdd and the rest) apart from
the gate overlaps (cgsol, cgdol) and the junctions (cjs, cjd), so the model
adds them. PSP prints no gate-bulk overlap, about 1 % of the gate's
capacitance. For the first schematic's driver, a device of 60 um by 1.5 um,
an AC run gave 221 fF of gate capacitance against 219 fF from the sum.

The model builds each node's own conductance and capacitance and the
transconductances between nodes, and computes the loop gain as the probe
does, from the admittances that the break between VOUT and VSENSE sees. It
solves Q and VBC together, because VBC follows Q through the cascode's Cgs.
Leaving VBC out put the unity-gain frequency at 1 mA about 20 % high in a
scratch variant of the study, which is not in the repository. It keeps
VSENSE's input admittance (the ladder, xmc's source, Cs and Cm) and the
return path from VOUT through the pass device's Cgd to G and through Cm to
VSENSE, which moved the model by up to 8 % near 30 MHz in another such
variant. It takes the upper cascode xcas2 into G's conductance and
capacitance and leaves out the node C2 between the cascodes. The pole of C2,
the upper cascode's gm and gmb over the 51 fF of device capacitance there,
lies near 660 MHz at 10 mA at tt and 27 C, ten times the crossover, in a
scratch operating point of the netlist of 2026-12-25.

The r3_cmc model of rppd reports no capacitance, so the analysis measures one
ladder unit's capacitance to the substrate in an AC run in the same deck, and
puts half of it at each end of every unit. For the resistance it takes r_dc,
because an AC run on one unit gave r_dc and not r_ac. The tap is a single
pole whose time constant matches the ladder's first moment, which lags the
distributed ladder above about 30 MHz.

The dissertation's model
~~~~~~~~~~~~~~~~~~~~~~~~

You compare the loop with eq. 4.10 and 4.11 and the factored eq. 4.22 to
4.26 of "A Silicon Carbide Linear Voltage Regulator for High Temperature
Applications", section 4.2.2, by running

.. code-block:: sh

   .venv/bin/python -m giesta.study.openloop

It runs the pole study and the loop probe as above, maps eq. 4.10 from the
same operating point at each load, and prints both models against the
probe. It writes its decks to build/study/openloop. tests/test_openloop.py
holds the model as built within a factor of 2 of the probe at each load,
holds one point of each equation to a hand calculation, and keeps eq.
4.10's misses as expected failures, which signoff/pending lists as
giesta:miss:openloop_eq_4_10.

R1 and R2 split the ladder at its tap. gm_amp r_out_amp is the DC gain from
VSENSE to G over beta, with r_out_amp the resistance at G. C_pass is G's
capacitance with VOUT held, plus Cm, plus the pass device's Cgd times
gm_pass R_out. C_out is all of VOUT's capacitance, and C_b and R_ESR are 0.

.. list-table:: Eq. 4.10 against the loop probe at tt, 27 C, VIN 2.7 V
   :header-rows: 1

   * - Load
     - Eq. 4.10 UGF
     - Ratio to the probe
     - Eq. 4.10 PM
     - DC loop gain, eq. 4.22
   * - No load
     - 14.8 MHz
     - 5.17
     - 0.1 deg
     - 132.9 dB
   * - 1 mA
     - 45.3 MHz
     - 2.10
     - 0.3 deg
     - 149.5 dB
   * - 10 mA
     - 99.8 MHz
     - 1.47
     - 0.6 deg
     - 149.0 dB

Eq. 4.10 has one amplifier pole and only the ESR's zero, so it cannot hold
the outer loop or the zero of Cs and Cm. That zero is what gives this loop
its phase at crossover, because the regulator's capacitors carry no ESR.
Above p1 and p2 the model falls as two integrators, so it crosses too high
with almost no margin. It also leaves out the load that xmc's source puts
on VSENSE, which is why its DC gain lies 31 to 62 dB above the probe's.
Eq. 4.23 takes R_out as r_out,pass, but with no load the ladder's 150 kohm
lies beside r_out,pass of 685 kohm, so p1 reads 5.51 kHz against the
30.7 kHz of R_out C_out. The figures come from that command, run on
2026-12-25 on build/spice/ldo.spice as make spice writes it at commit
8ffd176.

Load steps
----------

A load step from 0.1 to 10 mA in 1 us asks the pass device for 10 mA/us on
about 42 pF. A linear loop whose pass current passed through the slow first
stage could not follow it. The local loop crosses at 68 MHz at 10 mA, and
the deviation comes from the light-load end of each edge, where the pass
device's gm and the local loop are slowest. At tt, 27 C and VIN 2.7 V the
lowest VOUT, 1.1383 V, came 39 ns after the load began to rise from 0.1 mA,
and the highest, 1.2775 V, 7 ns after it came back down to 0.1 mA, at
26.0 us. VOUT then swung once to 1.1929 V, and came within 0.2 mV of its
final value 8.9 us after the rising edge ended and 9.1 us after the falling
edge ended. These times come from a scratch run of the load step on
build/spice/ldo.spice at commit 8ffd176 that wrote the waveform, on
2026-12-25.

The tran testbench steps the load from 0.1 to 10 mA at 5 us and back at
25 us, each with a 1 us edge, at VIN 2.7 and 3.6 V. The project's binding rows
step_low and step_high hold VOUT within 1.08 to 1.32 V through both edges,
because a 1.2 V load must never see more than 10 % above or below its supply.
The window holds for steps from 0.1 mA with 1 us edges. A step from no load,
or with faster edges, takes VOUT outside it. The locked stretch rows
undershoot and overshoot ask for 60 mV. The testbench also prints the
settling time after each edge, from the start of the edge to the last sample
outside 1 % of the value that VOUT holds at the end of that load.

.. list-table:: Load step on the schematic at VIN 2.7 V
   :header-rows: 1

   * - Corner and temperature
     - Lowest VOUT
     - Highest VOUT
     - Undershoot
     - Overshoot
     - Settling after the rise and the fall
   * - tt_rtyp_ctyp, -40 C
     - 1.1450 V
     - 1.2681 V
     - 56.2 mV
     - 66.9 mV
     - 2.12 and 1.13 us
   * - tt_rtyp_ctyp, 27 C
     - 1.1383 V
     - 1.2775 V
     - 62.3 mV
     - 77.0 mV
     - 2.20 and 1.14 us
   * - tt_rtyp_ctyp, 125 C
     - 1.1226 V
     - 1.2930 V
     - 76.9 mV
     - 93.5 mV
     - 2.43 and 1.16 us
   * - ss_rwcs_cwcs, -40 C
     - 1.1392 V
     - 1.2769 V
     - 62.5 mV
     - 75.2 mV
     - 2.69 and 1.16 us
   * - ss_rwcs_cwcs, 27 C
     - 1.1325 V
     - 1.2871 V
     - 68.5 mV
     - 86.1 mV
     - 2.78 and 1.17 us
   * - ss_rwcs_cwcs, 125 C
     - 1.1175 V
     - 1.3042 V
     - 82.5 mV
     - 104.2 mV
     - 3.03 and 1.20 us
   * - ff_rbcs_cbcs, -40 C
     - 1.1502 V
     - 1.2596 V
     - 50.5 mV
     - 58.9 mV
     - 1.66 and 1.05 us
   * - ff_rbcs_cbcs, 27 C
     - 1.1424 V
     - 1.2682 V
     - 57.6 mV
     - 68.1 mV
     - 1.74 and 1.11 us
   * - ff_rbcs_cbcs, 125 C
     - 1.1277 V
     - 1.2821 V
     - 71.3 mV
     - 83.1 mV
     - 1.93 and 1.13 us

At VIN 3.6 V each voltage lies within 2.8 mV of its value at 2.7 V, and each
settling time within 0.3 us. The nine points of the table come from
``signoff run signoff/ldo.toml`` at commit aa9cb8e, and scratch runs of the
tran testbench at all 21 corners and temperatures of the short form on
build/spice/ldo.spice of commit 8ffd176 on 2026-12-25 read the same there.
Over all 21 points VOUT stays within 1.1172 V and 1.3050 V, both at
ss_rwcs_cwcs and 125 C with VIN 3.6 V, with 15 mV left to the 1.32 V ceiling
and 37 mV to the 1.08 V floor. The settling time is 3.17 us at most after
the rise and 1.20 us after the fall, both at the same point. The stretch
rows miss at 12 of the 18 points of their corners for the undershoot and 16
for the overshoot. Raising C1 from 9 to 13.5 pF for the start-up slowed the
outer loop and raised the worst overshoot from 100.7 to 105.0 mV, and the
undershoot moved by less than 0.1 mV.

The output stage of this revision trades part of the overshoot for loop
gain. Before the PMOS source got its own bias and the cascode was split, the
worst point read 86.5 mV of overshoot with 35.0 dB of loop gain at 10 Hz
with no load, and now it reads 100.7 mV with 60.3 dB. In scratch runs at
ss_rwcs_cwcs and 125 C on 2026-12-25, about half of the 14 mV came from the
PMOS source's gate PBS, which G lifts through the source's gate-drain
capacitance while G rises, and the rest from the control device's rest
current, 5.7 uA there against 6.3 uA before. A control device of 40 um
instead of 20 um cut the overshoot there to 87.8 mV, but it also cut the
no-load phase margin at ss_rbcs_cbcs, 125 C and VIN 2.7 V from 53.0 to
47.6 deg, and the design keeps the margin.

Estimates of the load step
~~~~~~~~~~~~~~~~~~~~~~~~~~

You estimate the load step from the response time of "A Silicon Carbide
Linear Voltage Regulator for High Temperature Applications", eq. 4.4 to
4.9, with

.. code-block:: sh

   .venv/bin/python -m giesta.study.transient

The study reads the operating points at 0.1 and 10 mA and VIN 2.7 and
3.6 V at tt, res typ, cap typ and 27 C. It takes the closed-loop bandwidth
as the loop probe's unity-gain frequency at each load, runs
benches/tran.sp at the same point and prints the estimates beside the
testbench's figures. It writes its decks and logs to build/study/transient.
Nothing gates on the estimates.

C_par is the pass device's gate capacitance and Delta V the pass gate's
swing between the two loads. I_SR is the sink's current less the PMOS
source's when G must fall, and the PMOS source's current when G must rise.
C_OUT is cap_ldo_out. C_B holds every other capacitance from VOUT and
VSENSE, Cm and Cs included, because eq. 4.6 holds the regulator's nodes
still during the response time. The testbench's edges take 1 us, so the
study also prints the ramp's form, in which the capacitors give the ramp's
charge up to the response time, Delta I Delta t1^2 / (2 T) while Delta t1
is shorter than the edge T. A deviation larger than VOUT is printed as a
collapse of the output.

.. list-table:: Parameters at tt, 27 C
   :header-rows: 1

   * - Parameter
     - VIN 2.7 V
     - VIN 3.6 V
   * - BW_CL at 0.1 mA and 10 mA
     - 9.46 and 67.7 MHz
     - 9.51 and 68.5 MHz
   * - C_par
     - 1.27 pF
     - 1.26 pF
   * - Delta V
     - 573.8 mV
     - 571.9 mV
   * - I_SR pulling G down and lifting it
     - 4.89 and 18.39 uA
     - 4.62 and 19.10 uA
   * - C_OUT and C_B
     - 41.91 and 8.32 pF
     - 41.91 and 8.31 pF

.. list-table:: Estimate and testbench at tt, 27 C
   :header-rows: 1

   * - VIN and edge
     - Response time, eq. 4.5
     - Eq. 4.6 or 4.8 as a step
     - As a 1 us ramp
     - Testbench
   * - 2.7 V, undershoot
     - 254.5 ns
     - collapse
     - collapse
     - 62.3 mV
   * - 2.7 V, overshoot
     - 54.3 ns
     - collapse
     - 290.8 mV
     - 77.0 mV
   * - 3.6 V, undershoot
     - 261.2 ns
     - collapse
     - collapse
     - 63.7 mV
   * - 3.6 V, overshoot
     - 52.4 ns
     - collapse
     - 270.2 mV
     - 77.6 mV

The response time of eq. 4.5 is taken at the load that each edge starts
from. It is mostly the pass gate slewing through 0.57 V on 4.9 uA, 149 ns,
and on 18.4 uA, 40 ns. The simulated dip and peak imply 25 and 28 ns in the
ramp's form. The equation holds the loop still until G has slewed through its
whole swing, while in this output stage G moves as soon as VSENSE falls,
through the control device and through Cm and Cs, so the pass current
follows the ramp from its start. tests/test_transient.py reproduces Table
5.18 of the dissertation from its Tables 5.13 and 5.17, holds each equation
to a hand calculation with unequal slewing currents, so that swapped edges
fail, and refuses missing or garbled inputs. The figures come from the
command above, run on 2026-12-25 on build/spice/ldo.spice as make spice
writes it at commit 8ffd176.

Supply gain
-----------

The psrr testbench, benches/psrr.sp, feeds VIN with 3.3 V and an AC
magnitude of 1 and prints the supply gain 20 log10 abs(VOUT/VIN) at 10 Hz,
10 kHz and 1 MHz, with no load and at 10 mA. It sweeps 10 Hz to 1 GHz at
10 points a decade, and it also prints the highest gain from 1 MHz up and
its frequency, taken from those points. The locked stretch rows
supply_gain_10k and supply_gain_1m ask for -40 dB and -20 dB. The PSRR of
"Current Feedback-Based High Load Current Low Drop-Out Voltage Regulator in
65-nm CMOS Technology", eq. 5.3, is the circuit's gain over the supply gain,
so it equals 6 dB, the closed-loop gain from VREF to VOUT, less the figures
here.

tests/test_psrr_bench.py runs the testbench on stand-ins whose figures are
worked out by hand. At tt and 27 C it also holds the gain at 10 Hz to the
slope of a dc sweep of VIN from 3.2 to 3.4 V within 2 dB. On the netlist of
commit c3b42d9 the two read -92.93 and -92.90 dB with no load and -92.78
and -92.76 dB at 10 mA.

.. list-table:: Supply gain over the three corners of the rows and three temperatures
   :header-rows: 1
   :widths: 20 40 40

   * - Frequency
     - Range
     - Worst point
   * - 10 kHz
     - -67.8 to -60.7 dB, met
     - ss_rwcs_cwcs, 125 C, 10 mA
   * - 1 MHz
     - -14.5 to -10.9 dB, missed at all 18 values
     - ss_rwcs_cwcs, 125 C, no load
   * - highest above 1 MHz at 10 mA
     - +0.70 to +0.91 dB at 25 to 32 MHz
     - ff_rbcs_cbcs, -40 C

The figures come from the signoff run in Results on the schematic. At
1 MHz the pass gate G follows VIN only partly, because Cm ties it to
VSENSE, and the pass device's gm turns the difference into a current into
VOUT. The loop, at 11.7 dB of gain with no load and 35.7 dB at 10 mA at tt
and 27 C, divides it. In scratch AC decks on the netlist of commit c3b42d9,
before the power-up hold, the short-circuit current from VIN into VOUT was
259 uA/V with no load and 24.5 mA/V at 10 mA, within 1 % of the pass
device's gm times (1 - G/VIN), and the closed-loop output impedance was
1121 and 9.96 ohm, so the product was 0.35 at both loads. The pass
device's gds path lay about 45 dB below it and the PMOS source's coupling
into G about 16 dB below. Halving Cm gained about 4 dB at 1 MHz and cost
5 deg of phase margin with no load, and capacitance added from G to VIN
made the figure worse, because it slows the loop as much as it steadies G.
With the power-up hold and C1 at 13.5 pF the figure at 1 MHz is about
1.4 dB lower and the peak at 10 mA about 0.45 dB higher at tt and 27 C than
on the netlist of commit c3b42d9, and the figure at 10 kHz about 3.5 dB
higher, because the larger C1 slows the outer loop. The split above was
not run again on the present netlist.

VSENSE left open
----------------

If the sense line is broken, the divider pulls VSENSE to 0 V, the control
device turns off, and without the clamp the loop would turn the pass device
fully on and drive VOUT to VIN. The clamp then sees VOUT as its VSG. Once it
carries more than the sink's current less the PMOS source's, about 4.9 uA,
into Q, the cascodes' current falls below the PMOS source's, G rises, and
VOUT settles near the clamp's threshold. The project's binding row
sense_open holds VOUT at 1.32 V or less with VSENSE open at VIN 3.6 V, with
no load and with 10 mA. In normal use VSENSE equals VOUT, the clamp's VSG is
zero, and the probe agreement below shows that it adds no path around the
probe.

The clamp only protects the load. With VSENSE open the regulator does not
regulate, and VOUT sits at 0.660 to 0.905 V over the short form, so you must
connect VSENSE to VOUT.

Start-up
--------

At power-up the bias core is off, so nothing drives the pass gate G, and
the pass device's capacitances keep G near VOUT while VIN rises. Without a
hold the pass device then charges C_out like a diode, and VOUT rose to
2.844 V on a 1 us ramp to 3.6 V at tt and 27 C, in a scratch run on the
netlist of commit c3b42d9.

The power-up hold (Circuit above) keeps G at VIN and V1 at GND until the
PMOS source's bias PBS has come down from VIN, and then releases both. On
the same ramp at tt and 27 C the bias core starts about 5 us after VIN
begins to rise, PBS comes down through the gate capacitance of xsrc by
about 15 us, and xhu lifts HOLD past the switches' thresholds near
17.5 us. The cascodes then pull G down, VOUT rises until the control device
conducts with its gate V1 still near 0 V, and HOLDB releases V1 about
0.8 us after G. V1 then rises at the first stage's slew rate, 2 uA into
C1, carrying VOUT up to 1.2 V from below. VOUT reached 1.176 V 22.3 us
after VIN passed 2.7 V and never rose above its final 1.2006 V. These times
come from a scratch run on the netlist of commit 8ffd176 on 2026-12-25,
which wrote the waveforms.

V1 must be held as well as G. In a scratch variant whose inverter released
V1 about 0.7 us before G, V1 rose to 0.52 V while VOUT was still low, and
VOUT then ran up to 1.3626 V on the same ramp, because the control device
only conducted once VSENSE had passed V1 by its VSG. The inverter's weak
NMOS and the capacitor xcb delay HOLDB, so that V1 is released after G.
V1 must also rise slowly enough for VOUT to follow it. With C1 at 9 pF, V1
ran ahead of VOUT while the pass device charged C_out, and VOUT overshot
to 1.3240 V at ss_rwcs_cwcs and -40 C on the 1 us ramp to 3.6 V, in the
signoff run of commit 1cd2664. With 13.5 pF it rose to its final value
without overshoot there.

The start-up testbench benches/startup.sp runs with no load and VSENSE on
VOUT. It ramps VIN from 0 V to 2.7 and 3.6 V in 1 us, 10 us, 100 us and
1 ms, and it steps VIN in 1 us to 2.7 and 3.6 V in three ways.

.. list-table:: Steps of VIN in the start-up testbench
   :header-rows: 1
   :widths: 25 75

   * - Step
     - State before the step
   * - from 1.1 V
     - VIN reaches 1.1 V from 0 V in 10 us and holds for 70 us. The bias
       core is still off then at most corners, so the hold is engaged.
   * - from 1.5 V
     - VIN reaches 1.5 V from 0 V in 10 us and holds for 70 us. The
       regulator is in shallow dropout.
   * - dip to 1.1 V
     - VIN comes up to 2.7 V, dips to 1.1 V in 1 us and holds for 39 us.
       The bias core keeps running, the regulator is in deep dropout with G
       near 0.16 V and V1 at the top of its range.

The testbench prints peak_v for every ramp and step, and startup_us for
every ramp, the time from VIN passing 2.7 V to the last sample outside
2 % of VOUT's final value. The project's binding row startup_peak holds
peak_v at 1.32 V or less, and the locked stretch row startup holds
startup_us at 50 us or less. A ramp after which VOUT never reaches 1.176 V
and a step after which it ends outside 1.176 to 1.224 V void the run. The
bias core starts by itself on every ramp, with no .ic or .nodeset.

The time step is capped at 20 ns for the steps and for the ramps of 1 and
10 us, and at 200 ns for the ramps of 100 us and 1 ms. On the step from
1.5 V to 3.6 V at tt and 27 C the peak read 1.26823, 1.26822, 1.26818 and
1.26807 V with caps of 2, 5, 10 and 20 ns, and 1.27009 V with 50 ns, in
scratch runs of 2026-12-25 on a copy of the netlist that held the devices
of commit bb39fd6. The 20 ns cap reads within 0.2 mV of the 2 ns cap in a
tenth of the time. The 1 ms ramp to 2.7 V at fs_rtyp_ctyp and 125 C read
1.262153 V with the 200 ns cap and 1.262164 V with 50 ns, and the 100 us
ramp to 3.6 V at ss_rwcs_cwcs and -40 C read 1.201678 V with 200 ns and
with 20 ns, in runs of the same day on the netlist of commit bb39fd6. On
the netlist of commit 8ffd176, with C1 at 13.5 pF, the step read 1.271236 V
with 5 ns and 1.271213 V with 20 ns, and the 1 ms ramp 1.274856 V with
50 ns and 1.274842 V with 200 ns.

.. list-table:: Start-up on the schematic, worst of 21 corners and temperatures
   :header-rows: 1
   :widths: 30 20 50

   * - Case
     - Highest peak_v
     - Where
   * - ramps of 1 us and 10 us
     - 1.2021 V
     - ss_rbcs_cbcs, -40 C, VOUT's final value. No ramp overshoots
   * - ramps of 100 us and 1 ms
     - 1.2748 V
     - fs_rtyp_ctyp, 125 C, 1 ms to 2.7 V, where VIN passes slowly through
       dropout
   * - step from 1.1 V
     - 1.6903 V, missed
     - ff_rbcs_cbcs, 125 C, to 3.6 V. It also misses at ff_rbcs_cbcs and
       125 C to 2.7 V (1.6112 V) and at ff_rwcs_cwcs and 125 C to 3.6 V
       (1.3650 V), and meets the row at the other 39 values
   * - step from 1.5 V
     - 1.2896 V
     - ss_rwcs_cwcs, 125 C, to 3.6 V
   * - dip to 1.1 V
     - 2.1597 V, missed
     - ss_rbcs_cbcs, 125 C, to 3.6 V. It misses at all 21 points, the
       least 1.5046 V at ss_rbcs_cbcs and -40 C to 2.7 V

The start-up time is 29.6 us at most, at ss_rwcs_cwcs and -40 C on the
1 us ramp to 2.7 V, against the 50 us of row startup. The figures come from
scratch runs of benches/startup.sp at commit b643f04 on build/spice/ldo.spice
of commit 8ffd176, at all 21 points of the short form on 2026-12-25. The
nine points of the row's three corners equal those of the signoff run in
Results on the schematic.

The steps from 1.1 V show why row startup_peak is missed. In deep dropout
the pass device is fully on with G near 0.16 V, and V1 sits at the top of
its range, so the control device is off. When VIN then rises at 2.5 V/us,
VOUT follows it for the first 0.3 to 0.4 us, until the PMOS source's
class A current has lifted G to within about a threshold of VIN, while the
cascodes still pull G down with the sink's current. At ff_rbcs_cbcs and
ff_rwcs_cwcs at 125 C the bias core has already started within the 70 us
at 1.1 V, so the step from 1.1 V is a step out of deep dropout there too.
Holding VOUT below 1.32 V needs G to rise about 0.6 V within 0.1 us of the
step, which takes tens of uA at G while the output overshoots, or a hold
that also engages when VIN falls below about 1.25 V, under the 1.36 V where
the dropout row reads its least figure. The attempts so far are listed in
the design review (R20), and signoff/pending lists the miss under
ldo:spec:startup_peak.

Verification
------------

You run the regulator's signoff with

.. code-block:: sh

   signoff run signoff/ldo.toml

and one testbench while you design with, for example,

.. code-block:: sh

   signoff sim signoff/ldo.toml tran --schematic --corner tt_rtyp_ctyp

``make test`` runs the first. The configuration includes the locked rows of
signoff/ldo.limits.toml and adds the following.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - What it does
   * - benches/vout.sp
     - VOUT at VIN 2.7, 3.0, 3.3 and 3.6 V and loads 0, 10 uA, 1 mA and
       10 mA, one operating point each, with no .nodeset, so a bias core
       that stays off shows as a failed point
   * - benches/stb.sp and benches/post/stb.py
     - Tian's probe between VOUT and VSENSE at loads 0, 1 and 10 mA and VIN
       2.7 and 3.6 V, with and without 100 pF on VOUT
   * - benches/probes.py
     - the same loop probed between VOUT and VSENSE and at the pass gate at
       tt, 27 C and VIN 2.7 V, for the stretch row probe_agreement (5 deg
       or less)
   * - benches/tran.sp
     - the load step from 0.1 to 10 mA and back with 1 us edges at VIN 2.7
       and 3.6 V, for the binding rows step_low and step_high and the
       locked stretch rows undershoot and overshoot, at the three corners of
       those rows and three temperatures. It also prints the settling time
       to 1 % after each edge, which no row reads
   * - benches/sense.sp
     - VOUT with VSENSE open at VIN 3.6 V with no load and 10 mA, for the
       binding row sense_open
   * - benches/dc.sp and benches/post/dc.py
     - a dc sweep of the load over 0, 10 uA, 1 mA and 10 mA at VIN 2.7, 3.3
       and 3.6 V, and VIN stepped down from 2.7 V at 10 mA in a transient
       run, in 50 mV steps to 1.7 V and 5 mV steps to 1.25 V. The post
       script prints load_reg, line_reg, dropout and iq and the stretch rows
       load_reg_mv_per_a and load_reg_pct for every point, and names the
       worst point of each
   * - benches/startup.sp
     - VIN ramped from 0 V to 2.7 and 3.6 V in 1 us, 10 us, 100 us and 1 ms,
       and stepped in 1 us from 1.1 V, from 1.5 V and back from a dip to
       1.1 V, with no load, for the project's binding row startup_peak
       (1.32 V or less) at the three corners of the load-step rows and three
       temperatures, and the locked stretch row startup (Start-up above)
   * - benches/psrr.sp
     - the supply gain at 10 Hz, 10 kHz and 1 MHz with no load and at
       10 mA, VIN 3.3 V, for the locked stretch rows supply_gain_10k and
       supply_gain_1m (Supply gain above)
   * - faults cm_deleted and divider_skew
     - Cm deleted from the schematic must fail phase_margin, and the divider
       tap moved from T20 to T21 must fail vout
   * - fault pass_quarter
     - the pass array cut to 2 of its 4 columns and 1 of its 2 rows, a
       quarter of its 848 um, in tests/cases/primitives.toml, so that its
       layout and netlist both follow. dropout must fail
   * - fault regulation_sign
     - the post script of the dc testbench passes the two VOUT values to the
       percentage in the wrong order, and ``make test-dc`` must fail
   * - ``[spice] options = "rshunt=1e13 noopiter itl1=300 itl2=300"``
     - 10 Tohm from every node to ground, and gmin stepping from the start of
       every operating point. Without the shunt a Newton step can leave an
       internal node of the kit's rppd model with no conductance. A cold
       Newton solve of the regulator fails at every point, and gmin stepping
       that starts where it failed left one load at ss_rbcs_cbcs and -40 C
       unsolved once Cm was deleted, which voided the fault's run. The power-up
       hold's pull-down was first two NMOS in series, and with it three of
       the 126 dc and stb runs of the schematic, the fault cm_deleted and
       the fault pass_quarter left an operating point unsolved. With ngspice
       trying a Newton solve first, or with a shunt of 1 Tohm, another run
       failed instead. With one NMOS, 13.5 pF in C1 and ngspice's iteration
       limits, every run solved in ``signoff run`` except one dc sweep of the
       fault pass_quarter at ss_rwcs_cwcs and -40 C, which lost a step at
       the bias core's PB. With 300 iterations for an operating point and
       for each step of a dc sweep (itl1 and itl2, against 100 and 50) none
       of the 126 runs failed, in scratch reruns of signoff's run folders on
       2026-12-25. Against the signoff run before them, the limits moved
       only the least load_reg_mv_per_a, by 0.01 %.

The load in the regulator testbenches is a current sink that turns into a
resistor below 100 mV, so that an operating point search or a collapsing
output cannot pull VOUT far below 0 V.

The dc testbench solves each point to a relative tolerance of 1e-6 and to
10 nV. With ngspice's default tolerance of 1e-3, one point of a load sweep
at ff_rbcs_cbcs and 125 C read 25 uV low in a scratch run of the
testbench on 2026-12-25, which is 5 % of what load_reg allows between
10 uA and 1 mA.

The dropout run steps VIN down in a transient run instead of a dc sweep.
Each step takes 1 us and VIN then holds for 8.5 us before the run reads
VOUT, in 50 mV steps from 2.7 to 1.7 V and 5 mV steps to 1.25 V. A dc sweep
of VIN stopped with a convergence failure below VIN 1.2 to 1.4 V, where the
bias core turns off at a fold, at tt and -40 C and at ff_rwcs_cwcs and
-40 C, and with XMN3_3 four times wider also at ss_rwcs_cwcs and -40 C. At
ff_rwcs_cwcs and -40 C neither 1000 Newton iterations nor 200 gmin and
source steps got it past VIN 1.185 V. The stepped run goes on through the
turn-off, and where both ran it read the same dropout as a dc sweep to
0.01 mV (ss_rwcs_cwcs and ff_rwcs_cwcs at -40 C, tt at 27 C and
ss_rbcs_cbcs at 125 C, scratch runs of 2026-12-25). tests/test_dc_bench.py
holds the two to 0.1 mV at tt and 27 C, and runs the testbench and its post
script on a stand-in whose every figure is worked out by hand.

VOUT falls 2 % at VIN 1.35 to 1.49 V over the short form. A regulator that
still holds VOUT at 1.25 V voids the run, so the row then fails. The
regulation figures lie 100 to 10,000 times below their limits, which
signoff takes for a missing unit prefix, so the bench lists
load_reg_mv_per_ma and line_reg_mv_per_v as printed.

benches/post/stb.py, benches/post/dc.py and benches/probes.py are the
scripts that signoff runs.
The code behind them is in the package giesta.sim, which giesta.study.poles
uses as well.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - What it holds
   * - giesta/sim/ngspice.py
     - the batch run of one deck in ngspice, which fails on a non-zero exit
       or an error line and keeps the output in a .log file beside the deck
   * - giesta/sim/stability.py
     - the loop gain from the two runs of Tian's probe, its margins, and the
       reading and checking of the files that the probe decks write
   * - giesta/sim/probes.py
     - the decks that probe the loop between VOUT and VSENSE and at the pass
       gate, and the netlist copy with the pass gate cut
   * - giesta/study/regulation.py
     - load regulation in mV/mA, mV/A and % and line regulation in mV/V by
       the definitions of Table 6.8 of "A Silicon Carbide Linear Voltage
       Regulator for High Temperature Applications", the dropout by the 2 %
       rule, and the reading of the dc testbench's data files.
       tests/test_regulation.py reproduces the table's load regulation
       column from its VOUT column (14.76 V to 14.66 V gives 0.68 %)
   * - giesta/study/budget.py
     - the current into VIN by branch from the PMOS devices that draw from
       VIN, which must add up to the supply's current within 0.2 %
   * - giesta/study/openloop.py
     - eq. 4.10, 4.11 and 4.22 to 4.26 of the dissertation, their mapping
       from the pole study's operating point, and both models against the
       loop probe (The dissertation's model above)
   * - giesta/study/transient.py
     - eq. 4.4 to 4.9 of the dissertation and their comparison with the
       tran testbench (Estimates of the load step above)
   * - giesta/study/crossings.py
     - the dc testbench at the corner crossings (Corner crossings above)

signoff runs these scripts with the system python3, not with .venv, so
giesta.sim and giesta.study.regulation import only the Python standard
library.

tests/test_ldo_loop.py runs both probes at tt, 27 C and VIN 2.7 V and holds
them to 5 deg at each load. It also adds 2 pF from VOUT into G or into Q,
paths that the VSENSE probe cannot cut, and checks that the probes then part
by more than 5 deg (2.1, 7.6 and 31.4 deg at 0, 1 and 10 mA with G, 12.0,
9.0 and 2.6 deg with Q, in its run on 2026-12-25). It forces current into
G and Q for the sign check above. tests/test_ldo_schematic.py netlists the
schematic and checks its pins, its primitives, that only the pass device,
C_out and the clamp reach VOUT, and that no ideal element or m= is in it.
tests/test_tran_bench.py and tests/test_sense_bench.py run the tran and
sense testbenches on stand-ins whose figures are worked out by hand, the
settling times on a source behind an RC whose time constant is 1 us.
tests/test_startup_bench.py runs the start-up testbench on a stand-in whose
output follows min(VIN, 1.2 V) through an RC of 10 us plus a bump of 0.1 V
for each V/us of VIN's slope, so that each peak and start-up time is known
by hand, and on stand-ins that never come up or end outside the window,
whose runs must be void. tests/test_psrr_bench.py runs the psrr testbench
on stand-ins known by hand.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/ldo.toml`` at commit
aa9cb8e on 2026-12-25, over the seven corners of the short form at -40, 27
and 125 C, and 40 mismatch samples at tt and 27 C. The run at commit
8ffd176, before the iteration limits, read the same figures to the digits
given here. The verdict is SIGNOFF OPEN once every miss stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Limit
     - On the schematic
   * - vout
     - 1.176 to 1.224 V
     - 1.1987 to 1.2021 V
   * - vout_mismatch
     - 1.176 to 1.224 V
     - 1.1933 to 1.2075 V
   * - load_reg
     - 0.5 mV/mA or less
     - 0.0044 mV/mA at most, at ff_rbcs_cbcs and 125 C between 10 uA and
       1 mA at VIN 3.6 V
   * - line_reg
     - 5 mV/V or less
     - 0.034 mV/V at most, at ff_rwcs_cwcs and 125 C at 10 mA
   * - phase_margin
     - 45 deg or more
     - 52.7 deg at least, at ss_rbcs_cbcs and -40 C with no load at VIN 2.7 V
   * - dropout
     - 400 mV or less
     - 180.6 to 324.2 mV, the most at ss_rbcs_cbcs and 125 C, where VOUT
       first falls 2 % at VIN 1.490 V
   * - iq
     - 60 uA or less
     - 30.6 to 56.3 uA, the most at ss_rbcs_cbcs and 125 C at VIN 3.6 V
   * - step_low
     - 1.08 V or more
     - 1.1172 V at least, at ss_rwcs_cwcs and 125 C at VIN 3.6 V
   * - step_high
     - 1.32 V or less
     - 1.3050 V at most, at ss_rwcs_cwcs and 125 C at VIN 3.6 V
   * - sense_open
     - 1.32 V or less
     - 0.660 to 0.905 V, the highest at ss_rbcs_cbcs and -40 C
   * - startup_peak
     - 1.32 V or less
     - 1.1989 to 2.0562 V, missed at 20 of the row's values, the most at
       ss_rwcs_cwcs and 125 C on the step back from a dip to 1.1 V. Every
       ramp and the steps from 1.5 V meet it (Start-up above)
   * - load_reg_mv_per_a (stretch)
     - none
     - 0.24 to 4.4 mV/A
   * - load_reg_pct (stretch)
     - none
     - 0.00009 to 0.0007 %, positive at every point, so VOUT falls with load
   * - gain_margin (stretch)
     - 10 dB or more
     - not measured, because the phase stays above -180 deg up to 100 MHz
       at every point (least -157.0 deg, and -173.5 deg with 100 pF)
   * - ugf (stretch)
     - none
     - 1.96 to 81.0 MHz
   * - loop_gain_dc (stretch)
     - none
     - 60.3 to 122.2 dB, the least at no load at ff_rbcs_cbcs and 125 C with
       VIN 3.6 V
   * - phase_margin_100p (stretch)
     - 45 deg or more
     - 36.0 deg at least, at ss_rbcs_cbcs and 125 C, missed
   * - undershoot (stretch)
     - 60 mV or less
     - 50.5 to 82.8 mV, missed at 12 of 18 points, the most at ss_rwcs_cwcs
       and 125 C
   * - overshoot (stretch)
     - 60 mV or less
     - 58.9 to 105.0 mV, missed at 16 of 18 points, the most at ss_rwcs_cwcs
       and 125 C
   * - supply_gain_10k (stretch)
     - -40 dB or less
     - -67.8 to -60.7 dB, the highest at ss_rwcs_cwcs and 125 C at 10 mA
   * - supply_gain_1m (stretch)
     - -20 dB or less
     - -14.5 to -10.9 dB, missed at all 18 values, the highest at
       ss_rwcs_cwcs and 125 C with no load
   * - startup (stretch)
     - 50 us or less
     - 29.6 us at most, at ss_rwcs_cwcs and -40 C
   * - probe_agreement (stretch)
     - 5 deg or less
     - 0.016 deg or less at 0, 1 and 10 mA
   * - fault cm_deleted
     - phase_margin must fail
     - caught
   * - fault divider_skew
     - vout must fail
     - caught
   * - fault pass_quarter
     - dropout must fail
     - caught
   * - fault regulation_sign
     - ``make test-dc`` must fail
     - caught by tests/test_dc_bench.py

The phase margin at 1 mA is 56.1 deg or more and at 10 mA 82.6 deg or more
over the short form, both least at ss_rbcs_cbcs and 125 C. At tt, 27 C and
VIN 2.7 V the VSENSE probe reads 53.7 deg at 2.86 MHz with no load,
61.8 deg at 21.6 MHz at 1 mA and 85.5 deg at 67.7 MHz at 10 mA, in the
pole study above. C1's rise from 9 to 13.5 pF moved the
least phase margin from 52.8 deg at ss_rbcs_cbcs and 125 C to 52.7 deg at
ss_rbcs_cbcs and -40 C, and the least with 100 pF from 33.8 to 36.0 deg.

A review drew eight faults at random on the schematic netlist (seed
20261225). Two were in the source follower of the earlier output stage,
which no longer exists. Two more lie in the bias core and survive, and
signoff/pending lists them as giesta:survivor rows. With XMN3_3 four times
wider, ``signoff run signoff/ldo.toml`` on the faulted schematic moved no
figure past its last printed digit, because the XMN3 stack only sets NC,
the gate of the start-up's pull-up. With the source of XMN2_4 open, the
core's current fell by 6.8 % and step_high rose from 1.3007 to 1.3042 V,
still within its row. No row bounds the core's current from below. Both
runs were made on 2026-12-25 on the schematic of commit 343c7ef, before the
power-up hold.

Corner crossings
~~~~~~~~~~~~~~~~

You run the regulator's dc testbench at the corner crossings with

.. code-block:: sh

   make crossings

It runs 16 points of ldo_full's 45 corners that the short form leaves out,
each at -40 and 125 C. The slow and the fast MOS corners run with the
resistors and the capacitors at opposite corners (ss_rwcs_cbcs,
ss_rbcs_cwcs, ff_rwcs_cbcs and ff_rbcs_cwcs), and the skewed MOS corners
with both passives at one extreme (sf_rwcs_cwcs, sf_rbcs_cbcs, fs_rwcs_cwcs
and fs_rbcs_cbcs). -40 C gives the slow and cold case at VIN 2.7 V and
10 mA, and 125 C the fast and hot case down to VIN 1.25 V, the end of the
dropout run. ``make test`` does not run it. giesta.study.crossings runs
benches/dc.sp and benches/post/dc.py as signoff does, each point in its own
folder under build/study/crossings, compares load_reg, line_reg, dropout
and iq with signoff/ldo.limits.toml and names the worst point of each. It
exits with 1 when a point misses a limit and with 2 when a run is void.
tests/test_crossings.py holds its runner to ``signoff sim`` at tt and
27 C, where the two print the same figures and data files.

``make crossings`` ran on 2026-12-25 on the netlist of commit aa9cb8e. Each
point took 8 to 12 s, two at a time. Every point met every limit.

.. list-table:: Worst figures at the 16 crossings
   :header-rows: 1
   :widths: 25 25 50

   * - Figure
     - Worst
     - Where
   * - load_reg
     - 0.0044 mV/mA
     - ff_rbcs_cwcs, 125 C, VIN 3.6 V, 10 uA to 1 mA
   * - line_reg
     - 0.034 mV/V
     - ff_rwcs_cbcs, 125 C, 10 mA
   * - dropout
     - 324.2 mV
     - ss_rbcs_cwcs, 125 C, where VOUT first falls 2 % at VIN 1.49 V
   * - iq
     - 56.3 uA
     - ss_rbcs_cwcs, 125 C, VIN 3.6 V

The capacitor corner moves no dc figure, so each crossing reads like the
short-form corner with the same MOS and RES corners. At the corners with a
slow PMOS the output falls to the load's 100 mV knee below VIN 1.25 to
1.38 V, after the point where the dropout row reads VOUT, because the pass
device can no longer carry 10 mA there.

Run times
~~~~~~~~~

Each testbench was timed on 2026-12-25 with ``signoff sim signoff/ldo.toml
BENCH --schematic --corner tt_rtyp_ctyp --at temp=27 -j 1`` pinned to one
core, while a signoff run held six of the machine's other cores, and the
startup and psrr testbenches likewise at commit aa9cb8e while two runs of
the dc testbench held two other cores. The times include signoff's own
work for the run.

.. list-table:: One run on one core, and the runs in CI
   :header-rows: 1
   :widths: 20 20 20 40

   * - Testbench
     - One run
     - Runs in CI
     - Core time in CI
   * - vout
     - 4.3 s
     - 21, and 40 mismatch samples
     - 262 s
   * - stb
     - 9.3 s
     - 21
     - 195 s
   * - probes
     - 4.3 s
     - 1
     - 4 s
   * - tran
     - 31.9 s
     - 9
     - 287 s
   * - sense
     - 1.0 s
     - 21
     - 21 s
   * - dc
     - 7.6 to 10.0 s
     - 21
     - 189 s
   * - startup
     - 55.7 s
     - 9
     - 501 s
   * - psrr
     - 1.9 s
     - 9
     - 17 s
   * - faults cm_deleted, divider_skew, pass_quarter
     - as their rows
     - 21 each
     - 474 s, and a ``make spice`` in each copy
   * - fault regulation_sign
     - about 10 s
     - 1
     - 10 s

The rows come to about 1480 s of core time, or 12 minutes on the 2 cores
of CI, and the faults to about 4.5 minutes. The last CI run on a clean clone,
before the dc testbench, took 1103 s, of which 392 s were the regulator's
rows and 153 s its two faults, so the rest (build, unit tests and the
primitives' signoff) took about 9.3 minutes. With the dc testbench, its
test on the schematic and the two new faults, CI came to 1204 s on a clean
clone on 2 cores. With the start-up and supply-gain testbenches, the
power-up hold and the studies' tests, ``.ci/run`` on a clean clone of
commit bfb4c7c, pinned to 2 cores, took 2185 s. The regulator's rows took
1114 s there and its four faults 468 s, against 452 s and 241 s in the run
before, more than the two new testbenches' core time of about 600 s
accounts for. Most of the rest is the iteration limit itl2, which gmin
stepping also obeys: on one core at tt and 27 C the vout testbench took
3.8 s with ngspice's limits, 8.0 s with itl1=300 itl2=300, 4.0 s with
itl1=300 alone and 4.2 s with itl2=100 alone, in scratch runs of
2026-12-25. Whether a lower itl2 still solves every run was not checked. The plan's parts still to come add about 17 minutes: five
extractions (8 minutes, the plan's guess), and the rows and faults run on
the extracted netlist at 1.5 times the schematic's time (about 9 minutes
more). The projection is about 53 minutes on 2 cores, past the 50 minutes
at which the plan is reviewed again, so fewer points and merged decks
come first before the layout's runs are added. The extracted runs are
timed again once the layout exists.

The full ``signoff run signoff/ldo.toml -j 5`` at commit aa9cb8e took
436 s of wall time for the rows and 380 s for the four faults on five
cores, while two other runs shared the machine.

Low supply
----------

The dropout row reads the whole regulator, not the pass device alone, so
the bias core, the first stage and the output stage must work down to the
VIN where VOUT falls. Over the short form VOUT first falls 2 % at VIN 1.35
to 1.49 V, and at the two ss corners at 1.435 to 1.490 V (signoff run at
commit 05314e3). In scratch dc sweeps of VIN on 2026-12-25, in the dc
testbench's steps at 10 mA at ss_rbcs_cbcs and ss_rwcs_cwcs, at -40 and
125 C, the bias core's unit current (XMP1) at VIN 1.5 V equalled its value
at VIN 2.7 V to four digits, and VOUT at 1.5 V lay
within 1.0 mV of its value at 2.7 V except at ss_rbcs_cbcs and 125 C, where
it had fallen 12.4 mV. At the dropout point the pass gate was at 0.079 to
0.149 V over the 21 points in scratch decks on the netlist of commit
8e5a6d7. None of these decks is in the repository.

These sweeps come down from 2.7 V. An operating point solved cold at VIN
1.5 V and 10 mA at ss_rwcs_cwcs and -40 C, in a run of giesta.study.budget
on 2026-12-25, found no working state: every ngspice homotopy failed, and
its transient operating point left VOUT at 0 V. The start-up testbench
runs with no load. In scratch transients on the netlist of commit 8ffd176
on 2026-12-25, VIN ramped from 0 to 1.5 V in 10 us with 10 mA sunk from
VOUT brought VOUT to 1.2005 V by 100 us at tt and 27 C and at
ff_rwcs_cwcs and -40 C, and to 1.1879 V at ss_rbcs_cbcs and 125 C. At
ss_rwcs_cwcs and -40 C VOUT was still at 0 V after 100 us and at 1.2016 V
after 300 us, because the bias core starts slowly from 1.5 V in the cold.

Known limits
------------

- The current into VIN is budgeted at 49 uA at the worst corner in the plan.
  The output stage's PMOS source carries 27.7 uA there instead of the
  budget's 15 uA, so that the load step keeps its margin at ss and 125 C,
  and its added biases take 4.5 uA more (Current budget above). Row iq
  reads 56.3 uA at ss_rbcs_cbcs, 125 C and VIN 3.6 V, 3.7 uA inside the
  row's 60 uA, and the layout must not add to it. A variant with 90 fingers
  in xsrc and 21 units in xsink read 51.5 uA there, but its signoff run on
  2026-12-25 lowered the no-load phase margin to 49.8 deg at ff_rbcs_cbcs
  and -40 C, and the design keeps the margin for the layout's parasitics.
- The loop gain at 10 Hz with no load is 60.3 dB at ff_rbcs_cbcs, 125 C and
  VIN 3.6 V, only 0.3 dB above the 60 dB that the plan names for every load.
- The load step misses the 60 mV stretch rows at most points. It holds the
  window of 1.08 to 1.32 V, with 15 mV to spare at the ceiling, only for
  steps from 0.1 mA with 1 us edges. A step from no load, or with faster
  edges, takes VOUT outside the window.
- The PMOS source xsrc is 864 um by 8 um, about 6,900 um2 of gate, and its
  gate PBS settles through one unit current on that gate's capacitance, in
  about 10 us at tt and 27 C (Start-up above). The power-up hold waits for
  it, so VOUT comes up 20 to 30 us after VIN passes 2.7 V on a fast ramp,
  29.6 us at most over the 21 points of the start-up table.
- Recovery from dropout overshoots. After VIN has dipped to 1.1 V, a 1 us
  step back to 2.7 or 3.6 V lifts VOUT to 1.50 to 2.16 V at every corner
  and temperature, so row startup_peak is missed (Start-up above). A load
  whose supply may dip that low and come back that fast needs a clamp of
  its own until this is mended.
- The supply gain at 1 MHz is -14.5 to -10.9 dB against the -20 dB stretch
  row (Supply gain above).
- The worst mismatch sample lies 16.5 mV inside the vout window.
- ngspice takes a node named GND as ground even inside a subcircuit, so the
  regulator's and the bias core's GND pins are joined to the deck's ground
  whatever you connect to them.
- The second probe runs on a copy of the regulator's netlist in which
  giesta/sim/probes.py moves the pass device's gate to a net of its own. It
  is not a second schematic, so it cannot drift from blocks/ldo.sch.
- The stb testbench sweeps to 100 MHz, and the loop crosses at up to
  81.1 MHz at 10 mA. A crossing above the sweep voids its run.
