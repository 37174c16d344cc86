Primitives
==========

The primitives are Python functions in ``giesta.primitives``. Each takes its
parameters, checks them, and returns the laygo2 Design of the cell with the
Designs of its subcells, its SPICE subcircuit and its ports. You normally do
not call them yourself. You write a case in ``tests/cases/*.toml`` and run
``make``, which builds every view of every case in ``build/``.

All devices are the kit's hv devices (``sg13_hv_nmos`` and ``sg13_hv_pmos``),
drawn by the kit's SG13_dev PCells. Lengths in a case file are in um.

Current mirror
--------------

The mirror is one row of hv MOS fingers. The input device and each output
device are built from unit devices of ``fingers`` fingers each. The input
device has ``multiplier`` units and output k has ``ratio[k] x multiplier``
units. The units are interleaved symmetrically about the row's centre, so a
1:4 mirror reads B B A B B from left to right. A dummy row ends the row on
each side and shares the row's outer source columns.

The active gates join on a poly bar below the row. The input device's drains
run down to the gate bar on Metal1, which makes the diode connection. The
sources and each output's drains run up to their own Metal2 track above the
row. A closed guard ring surrounds the whole row. Without a ring, a single tap
bar below the row ties the bulk.

.. list-table:: Mirror ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - IN
     - Metal1 gate bar
     - input current, drain and gate of the input device
   * - OUT1 .. OUTk
     - Metal2 track
     - output k, drain of output device k
   * - S
     - Metal2 track
     - common source, also the dummies' rail
   * - B
     - Metal1 ring
     - bulk, the substrate (ptap ring) or the n-well (ntap ring)

.. list-table:: Mirror parameters
   :header-rows: 1

   * - Key
     - Allowed
     - Meaning
   * - device
     - nmos, pmos
     - device type
   * - w
     - 0.3 to 20 um, in steps of 10 nm
     - finger width
   * - l
     - 0.45 (nmos) or 0.4 (pmos) to 20 um, in steps of 10 nm
     - gate length
   * - fingers
     - even, 2 to 32
     - fingers of one unit device
   * - multiplier
     - 1 to 16
     - unit devices of the input side
   * - ratio
     - 1 to 8 entries, each 1 to 16
     - units of each output for one input unit
   * - dummies
     - 1 to 4
     - dummy fingers at each end of the row
   * - guard_ring
     - ptap or none (nmos), ntap or none (pmos)
     - ring type
   * - iin_ua
     - a number in uA
     - input current of the testbench

The row holds at most 256 active fingers. The finger count of a unit is even
so that each unit has its source on both sides, where it meets the next unit.

Differential pair
-----------------

The pair is two rows of hv MOS fingers in a common-centroid pattern. Device A
takes INP on its gate and OUTP on its drain, and device B takes INN and OUTN.
Each device is built from unit devices of ``fingers`` fingers. The top row
reads A B B A and the bottom row reads B A A B, and ``multiplier`` repeats
the group of four along both rows, so A and B share one centroid in both x
and y. A dummy row ends each row on both sides and shares the row's outer
source columns.

The bottom row is the top row mirrored, so both rows face the middle with
their gates. Each gate is contacted in the middle and runs down on Metal1 to
a Metal2 gate track. Each row has its own INP and INN tracks, and the
nearer track carries A in the top row and B in the bottom row, so each
device gets one near and one far gate track. Metal1 straps beside the
centre column join the two INP tracks and the two INN tracks.

The sources and drains run away from the middle to three Metal2 tracks
above the top row and three below the bottom row. The bottom row takes its
drain tracks in the other order, so each device again gets one near and one
far track. Metal3 straps over the rows join the top and bottom tracks of S,
OUTP and OUTN, OUTP left of the centre column, S on it and OUTN right of it.
A closed guard ring surrounds both rows. Without a ring, a single tap bar
below the bottom row ties the bulk.

.. list-table:: Pair ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - INP
     - Metal2 track
     - gate of device A
   * - INN
     - Metal2 track
     - gate of device B
   * - OUTP
     - Metal2 track
     - drain of device A
   * - OUTN
     - Metal2 track
     - drain of device B
   * - S
     - Metal2 track
     - common source, also the dummies' rail
   * - B
     - Metal1 ring
     - bulk, the substrate (ptap ring) or the n-well (ntap ring)

.. list-table:: Pair parameters
   :header-rows: 1

   * - Key
     - Allowed
     - Meaning
   * - device
     - nmos, pmos
     - device type
   * - w
     - 0.3 to 20 um, in steps of 10 nm
     - finger width
   * - l
     - 0.45 to 20 um, in steps of 10 nm
     - gate length
   * - fingers
     - even, 2 to 16
     - fingers of one unit device
   * - multiplier
     - 1 to 8
     - groups of four units (ABBA or BAAB) in each row
   * - dummies
     - 1 to 4
     - dummy fingers at each end of each row
   * - guard_ring
     - ptap or none (nmos), ntap or none (pmos)
     - ring type
   * - id_ua
     - a number in uA
     - drain current of each side in the testbench
   * - vcm_v
     - a number in V
     - input common-mode voltage of the testbench

The default cases are pair_p, a PMOS pair of 4 um fingers at 2 um length
for the regulator's input stage at a 0.6 V common mode with an ntap ring,
and pair_n, the same pair in NMOS with a ptap ring at 1.2 V.

Each device has 4 x multiplier x fingers fingers. The pair's gate length
starts at 0.45 um for PMOS too, although the kit allows 0.4 um, because
half a column pitch in the middle must hold a gate stub, a gate strap's via
pad and the Metal1 space between them.

Divider ladder
--------------

The ladder is a feedback divider of ``units`` equal straight resistors in
series, drawn by the kit's rppd or rhigh PCell with an unbent body (b = 0).
The units stand side by side in one row with 0.36 um of poly between
neighbours, and they run up and down in turn, so unit k and unit k + 1 meet
at the top heads when k is odd and at the bottom heads when k is even. A
Metal1 strap joins the two heads at each joint, and tap Tk is labelled on
that strap. T0 is the bottom head of unit 1 and TN the free head of unit N.
``dummies`` dummy units end the row on each side. A Metal1 strap over each
dummy's body shorts its heads and runs down to the ring's bottom bar, so
every dummy sits on B. A closed ptap ring surrounds the row. Without a
ring, a single ptap bar below the row ties the substrate, in the place of
the ring's bottom bar. B is the resistors' substrate terminal.

.. list-table:: Ladder ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - T0
     - Metal1 head
     - bottom of the ladder, the head of unit 1
   * - T1 .. TN-1
     - Metal1 strap
     - tap k, the joint of unit k and unit k + 1
   * - TN
     - Metal1 head
     - top of the ladder, the free head of unit N
   * - B
     - Metal1 ring or bar
     - the substrate, bulk terminal of every unit and both heads of every dummy

.. list-table:: Ladder parameters
   :header-rows: 1

   * - Key
     - Allowed
     - Meaning
   * - device
     - rppd, rhigh
     - resistor type
   * - w
     - 0.5 to 20 um, in steps of 10 nm
     - body width of one unit
   * - l
     - 0.5 (rppd) or 0.96 (rhigh) to 100 um, in steps of 10 nm
     - body length of one unit, between the heads
   * - units
     - 2 to 40
     - units in series between T0 and TN
   * - dummies
     - 1 to 4
     - dummy units at each end of the row
   * - guard_ring
     - ptap, none
     - ring type
   * - vtop_v
     - a number in V
     - voltage across the ladder in the testbench

The subcircuit holds one line for each unit, ``XRk T(k-1) Tk B`` with the
kit's ``rppd`` or ``rhigh`` and its w, l and b = 0, and one line ``B B B``
for each dummy. No line carries m=.

The default case ladder_rppd is the regulator's divider. It has 40 rppd
units of 1.2 um by 17.2 um, which is 826 um2 of body, and you take beta =
0.5 at T20. The plan limits the ladder to 40 units, so that moving the tap
by one unit moves VOUT by about 5 %. The body length was chosen with the
kit's model, heads and contacts included, for 8 uA at 1.2 V at tt and 27 C.
On the schematic the bodies alone give 8.09 uA and the whole units 8.00 uA,
so the heads add about 1.1 % to each unit.

An rhigh ladder of 6 units of 0.5 um by 4 um with 2 dummies and a tap bar,
an rhigh ladder of 2 units of 0.5 um by 0.96 um with a ring, and an rppd
ladder of 3 units of 0.5 um by 0.5 um with 4 dummies and a tap bar passed
drc, lvs and pex. They ran on 2026-12-25 with the generator of commit
b6e4db1, from a scratch case file and a scratch signoff configuration that
were not kept.

The row is straight, so the units below T20 lie on the left half of the row
and those above it on the right half. A linear gradient of sheet resistance
across the row therefore moves the middle tap, and neither the mismatch
samples nor the corners model such a gradient.

Guard ring
----------

The guard ring is a closed ring of four kit tap PCells around a box. A ptap
ring uses ptap1 bars 0.78 um wide in the substrate. An ntap ring uses ntap1
bars 1 um wide, because the kit's ntap1 draws nBuLay and the deck needs 1 um
of it (NBL.a). The bars abut, so their Activ merges into one polygon with a
hole, and Metal1 covers the whole ring so that its corners join on metal too.
An ntap ring also fills its inside with NWell, so the PMOS devices inside it
share its well. The ring's one port, B, is on its Metal1.

Dummy row
---------

A dummy row is a row of hv MOS fingers whose gates, sources and drains all
sit on one rail, so they stay off. Each gate is contacted above the active
area, and a Metal1 comb joins the gate contacts and all source and drain
columns. The standalone cell has a tap bar below the row for its bulk, since
a row without a tap breaks the latch-up rule LU.b. Its ports are RAIL and B.

Technology layer
----------------

``giesta.tech`` holds the layer table, the rules that the generators use,
the placement and routing grids, and the laygo2 templates of nmosHV, pmosHV,
ptap1 and ntap1. The templates take every box and pin from a probe table that
KLayout builds from the kit's own PCells (``giesta/tech/probe_pcells.py``).
``make`` probes each parameter set that the cases need, once, into
``build/tech/probe.json``.

The kit's hv MOS PCell draws a finger under 0.3 um that is no multiple of
10 nm without contacts. The templates refuse such a finger, and every finger
width must be a multiple of 10 nm.

Views
-----

.. list-table:: Views of each cell
   :header-rows: 1

   * - File
     - Made by
   * - build/lg2/CELL.json
     - the project's JSON export of the laygo2 Design (laygo2 0.6.9 has none)
   * - build/gds/CELL.gds
     - giesta/export/assemble.py in KLayout, one top cell with its subcells
   * - build/spice/CELL.spice
     - giesta/export/netlist.py, with no m= on any device
   * - build/report/fallback.rst
     - the list of shapes drawn outside laygo2, or a sentence saying there is none
   * - build/bench/params.sp
     - the testbench parameters taken from the case files
   * - build/check-layout.list
     - the cells that ``make check-layout`` checks

Layout check
------------

Extraction has no substrate coupling, so lvs and the extracted simulations
cannot see a missing guard ring, and lvs drops shorted dummies. The layout
check ``giesta.checks.matching`` is therefore the only check of both. You
run it on every cell that is or holds a mirror or pair with

    make check-layout

which ``make test`` runs too. For one cell you run

    .venv/bin/python -m giesta.checks.matching CELL

It reads ``build/spice/CELL.spice`` and ``build/gds/CELL.gds``. The netlist
writer marks each mirror and pair subcircuit with a comment line
``* giesta primitive: mirror`` or ``* giesta primitive: pair``, and the check
expects one GDS cell of the same name for each marked instance in the
netlist. Each primitive must therefore stay a named subcell in the layout of
a block. For each instance it checks two things.

1. A closed tap ring surrounds every gate of the instance. The tap region is
   merged over the whole layout, so a ring drawn by the block counts too,
   and the gates must lie in one hole of one merged tap polygon. A P tap is
   Activ with pSD outside NWell, and it must surround an NMOS instance. An
   N tap is Activ inside NWell not covered by pSD, because the kit's ntap1
   draws no nSD, and it must surround a PMOS instance.
2. Each row of the instance ends in a dummy gate at both ends. A dummy gate
   is one whose gate and the diffusion on both sides of it share one net.

It prints one line for each instance and then a summary line with its run
time. A miss prints one of the phrases in the table, and the exit status is
0 when every instance passes, 1 on any miss and 2 when it cannot read the
netlist or the GDS.

.. list-table:: Misses of the layout check
   :header-rows: 1

   * - Phrase
     - Meaning
   * - no closed P tap ring, no closed N tap ring
     - no tap loop of the right type holds all gates of the instance
   * - no dummy gate at the left end of row 1
     - the row's first or last gate is not a dummy (rows count from the bottom)
   * - expected instance missing
     - the netlist has more instances of the cell than the GDS places
   * - instance not in the netlist
     - the GDS places an instance that the netlist does not have
   * - no mirror or pair instance found
     - the cell holds no marked instance at all, as a flattened block would

Guard ring and dummy row cells hold no mirror or pair, so ``make
check-layout`` does not run them. A mirror or pair built with
``guard_ring = "none"`` fails the check on its own, because only the block
around it can close the ring.

Mirror testbench
----------------

``benches/mirror.sp`` measures both default mirrors in one deck. It drives
each mirror's IN with the case's input current ``iin_ua`` and holds OUT1 at
the voltage of IN, so both devices see the same drain voltage. It prints
``ratio_err_pct``, which is abs(IOUT / (N x IIN) - 1) x 100, once for each
mirror, and the signed ``ratio_dev_pct`` once a run for the mismatch row.
The deck takes each mirror's input current and ratio from
``build/bench/params.sp``, which ``make`` writes from the case file, so you
change them in the case file and nowhere else.

The equal drain voltages matter. For mirror_n4 at tt and 27 C, the input
device has gds / ID = 0.104 /V. With OUT1 at 1.65 V instead of at V(IN),
0.83 V higher, the first-order ratio error is 0.104 x 0.83, about 8.6 %.
Both figures come from one ngspice run on 2026-12-24 of a schematic with
mirror_n4's unit devices (w 2 um x 2 fingers, l 1 um, 10 uA), made while the
testbench was written and not kept as a bench. The same run with OUT1 forced
to 1.65 V gave 7.3 %. The 1 % limit therefore
allows only about 0.1 V of difference between the drains.

.. list-table:: Mirror figures on the extracted layouts (signoff run signoff/primitives.toml, commit ca1805e, 2026-12-24)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - ratio error, worst of both mirrors (limit 1 %)
     - 0.031 %
     - mirror_p8, ff_rbcs_cbcs, -40 C (IOUT low)
   * - ratio error, mirror_n4 worst
     - 0.0016 %
     - 21 corner and temperature runs
   * - ratio deviation sigma over 40 mismatch samples, mirror_n4
     - 2.87 %
     - tt_rtyp_ctyp, 27 C
   * - ratio deviation sigma over 40 mismatch samples, mirror_p8
     - 1.17 %
     - tt_rtyp_ctyp, 27 C

Pair testbench
--------------

``benches/pair.sp`` measures both default pairs in one deck. It ties each
device's gate to its own drain, draws the case's drain current ``id_ua``
from each, and sets the common source from a voltage source. Both drain
currents are therefore equal, and each drain sits at its own gate, so the
two drains differ only by the offset. The deck then moves the source
voltage eight times by the error of INN against the case's common-mode
voltage ``vcm_v`` and prints what is left as ``pair_p_cm_error_mv`` and
``pair_n_cm_error_mv``. It prints ``offset_mv``, which is abs(VGS(A) -
VGS(B)) = abs(V(INP) - V(INN)), once for each pair, and the signed
``offset_signed_mv`` once a run for the mismatch row.

The deck also prints each pair's gate-source voltage at its common mode,
``pair_p_vsg_v`` and ``pair_n_vgs_v``, because the tail needs the common
mode plus that voltage below the supply. B sits at 3.3 V for pair_p, so its
body effect is large. With ``signoff sim signoff/primitives.toml pair
--schematic`` at 4 uA, run on 2026-12-25 with the deck of commit 0584457,
pair_p's VSG ran from 1.19 V (ff, 125 C) to 1.39 V (ss, -40 C). The same command with pair_p's B moved to S in a copy of the
deck, not kept and run at tt and ss only, gave 0.64 V (tt, 125 C) to
0.87 V (ss, -40 C). At a 0.6 V
common mode and VIN of 1.5 V, that leaves the tail 0.03 V at ss and -40 C
even with the well on S.

A servo that holds both drains at the common mode and drives INP until the
drain currents agree reads the same figure, but on the extracted netlists
it settled on false balances at -40 C, so the deck uses no loop.

``tests/test_pair_bench.py`` runs the deck at tt and 27 C on the schematic
netlists, with 1 mV in series with one gate at a time. It reads -1 mV with
1 mV in A's gate and +1 mV in B's gate, within 10 uV, for both pairs, and
below 1 uV with no source. pair_n reads 0.995 mV for the planted 1 mV,
because device A's drain moves with its gate, and so the deck reads an
NMOS offset about 0.5 % low.

The systematic offsets of both pairs lie below 1 uV at every corner. That is
ngspice's default voltage tolerance, and two extractions of the same layout,
whose node names came out in another order, gave 0.0000004 mV and
0.00089 mV for pair_p at ff_rbcs_cbcs and 125 C. They came from a local
``make test`` of the tree that became commit b30dc7c and from the CI run in
the table below. The figure therefore says
only that the layout's wiring adds less than about 1 uV.

.. list-table:: Pair figures on the extracted layouts (.ci/run on a clean clone of commit b30dc7c, signoff run signoff/primitives.toml, 2026-12-24)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - systematic offset, worst of both pairs (limit 0.5 mV)
     - 0.00089 mV
     - pair_p, ff_rbcs_cbcs and ff_rwcs_cwcs, 125 C
   * - systematic offset, pair_n worst
     - 0.000027 mV
     - fs_rtyp_ctyp, 125 C
   * - offset sigma over 40 mismatch samples, pair_p
     - 0.80 mV
     - tt_rtyp_ctyp, 27 C
   * - offset sigma over 40 mismatch samples, pair_n
     - 1.13 mV
     - tt_rtyp_ctyp, 27 C
   * - area of pair_p and pair_n
     - 557 and 504 um2
     - signoff's lvs figure
   * - run time of the layout check on pair_p, the largest cell
     - 0.015 s
     - ``make check-layout`` in the same run

Ladder testbench
----------------

``benches/ladder.sp`` measures ladder_rppd. It holds T0 and B at 0 V and
TN at the case's ``vtop_v``, and it prints ``ratio_err_pct``, which is
abs(V(Tk) / (k / N x VTOP) - 1) x 100, once for each inner tap. It also
prints the ladder's current as ``ladder_rppd_current_ua`` and the signed
error of the middle tap T(N/2) as ``ladder_rppd_beta_dev_pct`` once a run,
for the stretch row ladder_spread. The deck takes the top voltage and the
unit count from ``build/bench/params.sp``. Its instance lists the default
case's 41 taps, so a case of another unit count fails the run on its node
count instead of reading the wrong taps.

``tests/test_ladder_bench.py`` runs the deck at tt and 27 C on the
schematic netlist. With no plant every tap reads below 0.0002 %. It then
makes unit 1, 20, 21 and 40 in turn 1 % longer in a copy of the netlist and
compares every tap with the hand calculation. The body is about 98.9 % of a
unit's resistance, so the unit grows by 0.989 %. A tap below the planted
unit then reads 40 / (40 + 0.00989) - 1, which is -0.0247 %, and a tap k at
or above it reads (k + 0.00989) / k x 40 / (40 + 0.00989) - 1, which is
0.96 % at T1. The middle tap reads +0.0247 % with unit 20 planted and
-0.0247 % with unit 21 planted. Every tap agrees with the hand calculation
within 1 %. The test also checks the current against 1.2 V over the 40
bodies alone (8.09 uA against 8.00 uA simulated).

On the extracted layout each tap reads an error that falls as 1 / k. The
wiring between the T0 label and unit 1's contacts carries the whole ladder
current, and about 0.3 ohm there lifts every tap by about 2.5 uV. The
worst tap is therefore T1.

.. list-table:: Ladder figures on the extracted layout (signoff run of a scratch configuration with ladder_rppd and the ladder bench alone, --only drc,lvs,pex,spec, commit bd3e904, 2026-12-25)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - ratio error, worst tap (limit 0.2 %)
     - 0.0083 %
     - T1, ff_rbcs_cbcs and ss_rbcs_cbcs, -40 C
   * - current
     - 8.00 uA
     - tt_rtyp_ctyp, 27 C
   * - current, lowest and highest
     - 7.15 and 8.95 uA
     - res wcs at 125 C and res bcs at -40 C
   * - middle tap error sigma over 40 mismatch samples
     - 0.062 %, which is 0.74 mV at a VOUT of 1.2 V
     - tt_rtyp_ctyp, 27 C
   * - area of ladder_rppd
     - 1452 um2
     - signoff's lvs figure
   * - run time of that signoff run
     - 8.3 s
     - wall time on the shared 8-core machine

A full ``make test`` of commit 2922d38 on 2026-12-25, whose signoff run of
signoff/primitives.toml covers every default cell, gave the same worst
ratio error, spread and area for ladder_rppd.
