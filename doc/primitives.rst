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

Pass array
----------

The pass array is the regulator's pass device, one large sg13_hv_pmos built
from equal segments. Each segment is a pmosHV PCell of ``fingers`` fingers of
width ``w``. A row holds ``columns`` segments side by side, and each segment
shares its outer source columns with its neighbours. The ``rows`` rows are
stacked with 1.12 um between the active areas. The subcircuit repeats one kit
device line for each segment, so it carries no m=.

The gates of each row join on a poly bar below the row, with a contact on
each gate and Metal1 over the contacts. A Metal1 spine left of the rows joins
the gate bars of all rows and carries port G.

Each source and drain column is widened to 0.29 um of Metal1 over the active
area. Metal2 stripes run along each row over its active area, S and D in
turn from the bottom, and each stripe takes one Via1 column on every source
or drain column of its own net. Metal3 straps run over the whole array, S and
D in turn from the left, and each takes a Via2 array on every stripe of its
net. Two Metal4 plates cover the array, D over the lower half and S over the
upper half, and each takes a Via3 array on every strap of its net. The plates
carry ports S and D. Nothing of the array lies on Metal5 or above, so a block
may lay its MIM capacitors over it.

A closed n-tap ring surrounds the array. Without a ring, a single n-tap bar
below the bottom row ties the well.

.. list-table:: Pass array ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - G
     - Metal1 spine left of the rows
     - gate of every segment
   * - S
     - Metal4 plate over the upper half
     - source, VIN in the regulator
   * - D
     - Metal4 plate over the lower half
     - drain, VOUT in the regulator
   * - B
     - Metal1 ring
     - the n-well

.. list-table:: Pass array parameters
   :header-rows: 1

   * - Key
     - Allowed
     - Meaning
   * - w
     - 1.2 to 20 um, in steps of 10 nm
     - finger width
   * - l
     - 0.4 to 5 um, in steps of 10 nm
     - gate length
   * - fingers
     - even, 2 to 64
     - fingers of one segment
   * - columns
     - 1 to 16
     - segments along each row
   * - rows
     - 1 to 8
     - rows of segments
   * - guard_ring
     - ntap or none
     - ring type

The array holds at most 512 fingers. The finger count of a segment is even,
so that each segment has its source on both sides, where it meets the next
segment.

Every active point must lie within 20 um of an n-tap (the kit's rule LU.a).
The generator refuses an array whose farthest active point would lie
farther, and it counts in full the 0.34 um by which a ring may grow to keep
its corner contacts apart. With a ring this bounds the shorter side of the
array's active area to about 37 um, and with a tap bar it bounds the array's
height to about 18.6 um. A tap bar case 19.99 um from the top of its row
passed LU.a in the kit's deck, and the same case built 20.05 um away, with
the check raised in a scratch script, failed it. Both ran with ``signoff
run`` on scratch configurations on 2026-12-25, on the tree that became
commit 52e9871. The generator also refuses a Metal4 plate larger than 35 um by
35 um, where the kit's rule Slt.i asks for slits.

Sizing the regulator's pass device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The default case pass_ldo is the regulator's pass device. It has 80 fingers
of 10.6 um at 0.45 um length, in 4 columns and 2 rows, which is 848 um of
total width, with an n-tap ring. Its area is 1053.5 um2, signoff's lvs
figure in the .ci/run of commit ea5a547 on 2026-12-25.

You size the pass device at ss and 125 C with S and B at 1.55 V, G at the
driver's lowest level of 0.1 V and D at 1.176 V, which is 2 % below the
1.2 V output where the dropout row reads, with the extracted straps in
series. The cell must carry at least 10 mA there. The table gives the drain
current of one kit sg13_hv_pmos with fingers of 10.6 um at 0.45 um length,
with half of pass_ldo's extracted 0.18 ohm in series with its source and half
with its drain. It comes from a scratch ngspice deck run with mos_ss at
125 C on 2026-12-25, which is not kept.

.. list-table:: Drain current at the sizing point, ss, 125 C, straps in series (mA)
   :header-rows: 1

   * - Total width
     - G at 0.05 V
     - G at 0.1 V
     - G at 0.2 V
   * - 600 um
     - 9.81
     - 9.10
     - 7.65
   * - 650 um
     - 10.62
     - 9.85
     - 8.28
   * - 700 um
     - 11.44
     - 10.61
     - 8.92
   * - 750 um
     - 12.25
     - 11.36
     - 9.56
   * - 800 um
     - 13.06
     - 12.11
     - 10.19
   * - 848 um
     - 13.84
     - 12.84
     - 10.80
   * - 900 um
     - 14.69
     - 13.62
     - 11.46

The cell needs about 660 um for 10 mA at a 0.1 V gate, and about 785 um if
the driver's lowest level rises to 0.2 V. pass_ldo's 848 um leave 28 % of
margin at 0.1 V and still carry 10.8 mA at 0.2 V. The extracted cell itself
carries 12.84 mA at the sizing point (see the pass array testbench), as the
deck's lumped straps give.

Straps
~~~~~~

The straps are sized for the regulator's full load of 10 mA. The kit's
figures come from the SG13G2 Process Specification, Rev. 1.2, sections 2.13
(sheet resistance), 2.14 (contact and via resistance) and 2.15 (maximum
current density, for 11 years at 105 C). The table gives pass_ldo's drain
side, whose counts are the smaller where the two sides differ.

.. list-table:: pass_ldo's straps at 10 mA
   :header-rows: 1

   * - Conductor
     - Size or count
     - Current at 10 mA
     - Kit's limit
   * - Metal1 column
     - 0.29 um wide
     - 0.25 mA, from the two fingers beside it
     - 0.36 mA on a line 0.16 to 0.36 um wide
   * - contacts
     - 1240
     - 8 uA a cut
     - 0.3 mA a cut
   * - Via1
     - 480
     - 21 uA a cut
     - 0.4 mA a cut
   * - Metal2 stripes
     - 6 of 1.565 um
     - 1.06 mA/um
     - 2 mA/um
   * - Via2
     - 648
     - 15 uA a cut
     - 0.4 mA a cut
   * - Metal3 straps
     - 9 of 1.63 um
     - 0.68 mA/um
     - 2 mA/um
   * - Via3
     - 828
     - 12 uA a cut
     - 0.4 mA a cut
   * - Metal4 plate
     - 33.9 by 10.86 um
     - 0.92 mA/um
     - 2 mA/um

The column is the narrowest conductor and keeps 30 % of margin. The kit
gives no current limit above 105 C.

You can estimate the straps' resistance by hand from the drawn geometry and
the kit's typical figures, 110 mohm a square on Metal1, 88 mohm a square on
Metal2 to Metal4, 17 ohm a contact and 9 ohm a via. Each cut level adds one
cut's resistance divided by the net's cuts. A strap carries the far half's
current from its stripes to the plate, (run / width) / 4 squares, and then
spreads it under the plate, (height / width) / 12 squares more. The plate
carries its current from both sides to its port label in the middle,
(width / 2) / height / 6 squares. The columns and the stripes add less than
1 mohm each.

.. list-table:: pass_ldo's strap resistance by hand (ohm)
   :header-rows: 1

   * - Level
     - S
     - D
   * - contacts
     - 0.0131
     - 0.0137
   * - Via1
     - 0.0179
     - 0.0187
   * - Via2
     - 0.0139
     - 0.0139
   * - Via3
     - 0.0109
     - 0.0109
   * - Metal3 straps
     - 0.0217
     - 0.0217
   * - Metal4 plate
     - 0.0229
     - 0.0229
   * - total
     - 0.101
     - 0.102

Both sides together give 0.202 ohm, against a strap_ohm of 0.182 ohm on the
extracted cell at tt and 27 C in the run that the pass array testbench's
table names. ``tests/test_pass_array.py`` repeats this
count on the GDS that ``make`` builds and fails if the two differ by a factor
of 2 or more.

Magic extracts every corner and temperature with the typical sheet and cut
resistance. With the kit's highest figures (22 ohm a contact, 20 ohm a via,
135 and 103 mohm a square) and the metals' temperature coefficient of 3400
to 3500 ppm/K at 125 C, the same count gives about 0.37 ohm, which is still
below 1 ohm. Extraction also takes each port at its label in the middle of
its plate, so a block that joins a plate along its edge sees slightly less.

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

Capacitor array
---------------

The capacitor array is a grid of ``columns`` x ``rows`` equal MIM units,
each one a kit cmim PCell with a MIM of ``w`` x ``l``. Its value is N
times that of one unit, with N = columns x rows. The units keep the MIM
space of 0.6 um (MIM.b). One TopMetal1 sheet covers every unit's top plate
and joins them as TOP. One Metal5 sheet lies under every unit's bottom plate
and joins them as BOT, and a Metal5 strap 2 um tall below the array carries
the BOT port.

With ``dummy_ring = true``, one ring of dummy units of the same size
surrounds the grid at the same pitch, so that the outer units see the same
neighbours as the inner ones. A TopMetal1 ring joins the dummies' top plates
and runs out past them to a row of TopVia1 cuts on the Metal5 sheet, so both
plates of each dummy sit on BOT. The cuts keep 0.6 um from every MIM. The
ring's TopMetal1 must keep the TopMetal1 space of 1.64 um (TM1.b) from the
TOP sheet. With a ring, every gap between units therefore widens to 1.64 um
plus twice the distance by which the PCell's TopMetal1 plate reaches past its
MIM. That distance is 0 for units of 20 um and 32.2 um and 40 nm for units
of 10 um.

.. list-table:: Capacitor array ports
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - TOP
     - TopMetal1 sheet over the units
     - top plate of every unit, the PLUS terminal of the kit's cap_cmim
   * - BOT
     - Metal5 strap below the array
     - bottom plate of every unit, and both plates of every dummy

The TOP port is the whole TopMetal1 sheet. With a ring, the ring's
TopMetal1 on BOT encloses it, so you reach TOP from TopMetal2 through
TopVia2. Without a ring you may also join the sheet on TopMetal1 at its
edge, keeping 0.6 um from every MIM (MIM.e).

The kit's subcircuit is ``cap_cmim PLUS MINUS``, and PLUS is the top plate.
The kit's model file says so, and the kit's Magic extraction rule writes the
MIM's own net, the top plate, first. signoff's lvs wants a MIM's top plate
first, and it matches both default cells with TOP first. The subcircuit
repeats one ``cap_cmim`` line for each unit and each dummy, with no m=.

.. list-table:: Capacitor array parameters
   :header-rows: 1

   * - Key
     - Allowed
     - Meaning
   * - w
     - 2 to 75 um, in steps of 10 nm
     - width of one unit's MIM
   * - l
     - 2 to 75 um, in steps of 10 nm
     - length of one unit's MIM
   * - columns
     - 1 to 16
     - units in each row
   * - rows
     - 1 to 16
     - rows of units
   * - dummy_ring
     - true or false
     - a ring of dummy units around the grid

The array holds at most 256 units, counting the ring's, which signoff's
guide gives as the count for which Magic needs 2 to 3 minutes. A unit of
2 um keeps a single column's TopMetal1 sheet at the 1.64 um width of TM1.a,
and 75 um each way keeps one MIM within the 5625 um2 of MIM.g.

The default cases are cap_100p, 8 x 8 units of 32.2 um without a ring, and
cap_ring3, 3 x 3 units of 20 um with a ring, so that drc and lvs cover the
ring. At typical capacitance the kit gives a 32.2 um unit 1560.41 fF, so
cap_100p holds 99.87 pF in its units. It measures 263.0 um by 265.0 um, and
its MIM covers 95 % of that area.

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
   * - build/lef/CELL.lef
     - giesta/export/lef.py, the LEF abstract written from the GDS and the netlist
   * - build/sym/CELL.sym
     - giesta/export/symbol.py, the xschem symbol of the cell
   * - build/report/fallback.rst
     - the list of shapes drawn outside laygo2, or a sentence saying there is none
   * - build/bench/params.sp
     - the testbench parameters taken from the case files
   * - build/check-layout.list
     - the cells that ``make check-layout`` checks

LEF views
---------

``make`` writes a LEF abstract of each cell to ``build/lef/CELL.lef`` after
it has assembled the GDS. You write the abstracts of some cells alone with

    .venv/bin/python -m giesta.export.lef CELL [CELL ...]

The writer reads ``build/gds/CELL.gds`` with KLayout and takes the ports
from the cell's ``.subckt`` line in ``build/spice/CELL.spice``. It takes the
routing layers (Metal1 to Metal5, TopMetal1 and TopMetal2) from the kit's
technology LEF, and their GDS layer numbers from the kit's stream layer map.

The abstract is one macro of class BLOCK whose FOREIGN cell is the GDS cell.
SIZE is the bounding box of the whole cell on all layers. ORIGIN moves the
box's lower left corner to 0 0, so the coordinates of pins and obstructions
stay those of the GDS.

.. list-table:: Contents of the abstract
   :header-rows: 1

   * - Statement
     - Holds
   * - PIN
     - one for each port, in the netlist's order, DIRECTION INOUT and USE
       SIGNAL, with the top cell's pin shapes that carry the port's label
   * - OBS
     - all other metal of the flattened cell on each routing layer, merged
       and cut into rectangles

All metal therefore lies under a PIN or an OBS, and no OBS shape overlaps a
pin shape. A slanted edge gives a POLYGON instead of rectangles. Cut layers
get no OBS. The bulk port B is USE SIGNAL too, because the LEF reference
keeps POWER and GROUND for pins on the chip's supply network, and a
primitive's bulk joins whatever net the block gives it, such as VIN or S for
the n-well of pair_p.

The writer refuses a cell whose GDS and netlist do not agree. It then writes
no LEF for any cell, deletes the old abstract of each failed cell, and exits
with 1, or with 2 when it cannot read a file. Each message names the cell.

.. list-table:: Refusals of the LEF writer
   :header-rows: 1

   * - Message
     - Meaning
   * - port P has no pin shape with its label in the GDS
     - a port of the netlist has no labelled pin shape in the top cell
   * - label L on LAYER at (x, y) has no pin shape under it
     - a label of the top cell stands on no pin shape of its layer
   * - pin label L on LAYER at (x, y) is no port of the netlist
     - a labelled pin shape names a net that the ``.subckt`` line lacks
   * - pin shape on LAYER at (x, y) has no label, or holds the labels of A and B
     - a pin shape belongs to no port or to two ports
   * - pin shape of P on LAYER at (x, y) is not covered by LAYER drawing
     - a pin shape lies off the metal that it marks
   * - cannot read the GDS, cannot read the netlist
     - a file is missing or garbled (exit 2)

signoff's lef check judges each abstract against its layout, with its size,
its pins on their own nets and all metal covered.

Symbols
-------

Each cell has an xschem symbol, ``build/sym/CELL.sym``, which ``make`` (or
``make sym``) writes from the cell's port list. The symbol is a box with the
cell name inside at the top and the instance name above it. Each port is a
pin on a short stub, with the port's name inside the box beside it. The
pins are 20 units apart on xschem's 10 unit grid, and a side with many
ports, such as the taps of a ladder, makes the box taller.

.. list-table:: Sides of the symbol's pins
   :header-rows: 1

   * - Side
     - Ports
   * - left, from the top in port order
     - IN, INP, INN, G, S and RAIL
   * - right, from the top in port order
     - every other port, such as OUT1 .. OUTk, OUTP, OUTN, D and T0 .. TN
   * - top
     - TOP
   * - bottom
     - B and BOT

You use the symbols by adding ``build/sym`` to xschem's library path, for
example with this line in your xschemrc::

    append XSCHEM_LIBRARY_PATH :/path/to/giesta/build/sym

You then place a cell as ``mirror_n4.sym`` and wire its pins. When you
netlist the schematic, the instance line lists its nets in the subcircuit's
port order, whatever side each pin is drawn on. The symbol does not draw
the subcircuit itself. Instead it writes
``.include /path/to/giesta/build/spice/CELL.spice`` into the netlist, once
for each cell that you place, so your testbench needs only the kit's model
libraries besides. The include is found from the symbol's own folder, so
``build/sym`` must be on the library path itself, and ``build/spice`` must
stay beside it.

Two mechanisms keep the pin order. Each pin carries ``sim_pinnumber``, its
place in the port list, and xschem sorts the pins by it. xschem also reads
the ``.subckt`` line of the included netlist and takes the order from there
when the pin names match. When the netlist is missing, xschem prints
``has_included_subcircuit: error opening file`` and keeps the sim_pinnumber
order, and the netlist that it writes still includes the missing file, so
ngspice stops on it.

``tests/test_symbol.py`` places the symbols of the six default cells from
``build/sym`` and two symbols of its own, netlists them in one run of
``xschem -n -s -q -x -r`` under an empty HOME and its own rc file, and
checks each instance line against the port order of the cell's
``.subckt`` line. Its own symbols are a port list that is drawn out of port
order (OUT1, B, IN, TOP, S, D) and a ladder of 41 taps and B. They have no
netlist, so they test the sim_pinnumber order alone. The test fails when
xschem is missing, exits with an error, reports a fault, writes a
subcircuit body of its own or leaves out an instance line.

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

Pass array testbench
--------------------

``benches/passarray.sp`` measures pass_ldo in one deck, in three circuits.
The first holds S and B at 1.55 V, G at 0 V and D at 1.45 V, so that VSG is
1.55 V and VSD is 0.1 V, and prints ``ron_ohm``, which is 0.1 V divided by
the drain current, for the locked stretch row pass_ron. The second holds one
kit sg13_hv_pmos of the cell's total width, length and finger count at the
same point and prints ``kit_ron_ohm``. The deck prints their difference as
``strap_ohm``, the series resistance of the S and D straps together. The
third holds the cell at the sizing point, with S and B at 1.55 V, G at 0.1 V
and D at 1.176 V, and prints the drain current as ``id_ma``. The deck takes
the cell's total size from ``build/bench/params.sp``, which ``make`` writes
from the case file.

The project's configuration holds two rows of its own on this bench.
pass_strap holds strap_ohm at 1 ohm or less, and pass_current holds id_ma at
10 mA or more. Both are judged at every corner and at -40, 27 and 125 C, and
the ss corners at 125 C give the least current.

The drop across the source strap also lowers the device's VSG, so strap_ohm
reads the source strap about 10 % high. The kit device's on-resistance at
tt and 27 C rises by 14.3 ohm for each volt that VSG falls (a scratch
ngspice deck of 0.01 V steps, 2026-12-25, not kept), which adds about
0.01 ohm at 7.2 mA through the 0.10 ohm source strap. On the schematic
netlist, where the segments are kit devices without straps, strap_ohm reads
below 0.3 uohm at tt from -40 to 125 C (``signoff sim signoff/primitives.toml
passarray --schematic --corner tt_rtyp_ctyp`` on the tree that became commit
52e9871, 2026-12-25), so the repeated segments and the single kit device
agree.

.. list-table:: Pass array figures on the extracted layout (make test, signoff run signoff/primitives.toml, commit 1f0e68c, 2026-12-25)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - on-resistance at VSG 1.55 V and VSD 0.1 V, typical
     - 14.14 ohm
     - tt_rtyp_ctyp, 27 C
   * - on-resistance, highest
     - 18.58 ohm
     - ss_rwcs_cwcs and ss_rbcs_cbcs, 125 C
   * - on-resistance, lowest
     - 10.93 ohm
     - ff_rbcs_cbcs and ff_rwcs_cwcs, -40 C
   * - strap resistance, S and D together (limit 1 ohm)
     - 0.181 to 0.182 ohm
     - all 21 corner and temperature runs
   * - drain current at the sizing point, least (limit 10 mA)
     - 12.84 mA
     - ss_rwcs_cwcs, 125 C
   * - drain current at the sizing point, greatest
     - 20.96 mA
     - ff_rbcs_cbcs, -40 C
   * - area
     - 1053.5 um2
     - signoff's lvs figure
   * - wiring capacitance
     - 379 fF
     - signoff's pex figure

A ``signoff run`` of a scratch configuration that included the primitives'
limits and listed only pass_ldo and this bench took 6.9 s of wall time for
drc, lvs, pex and the 21 bench runs, on 2026-12-25 at commit 52e9871.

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

On the extracted layout each tap reads an error that falls as 1 / k, and
the worst tap is T1. The table below gives T1 an error of 0.0083 % of its
30 mV, which is about 2.5 uV. The wiring between the T0 label and unit 1's
contacts carries the whole ladder current, and 8 uA gives 2.5 uV across
about 0.3 ohm. That resistance is inferred from the error in this way, not
read from the extracted netlist.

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

Capacitor array testbench
-------------------------

``benches/caparray.sp`` measures both default arrays in one deck at
100 kHz. It drives each array's TOP with 1 V of AC and holds its BOT at 0 V
through a source whose current it reads, so capacitance from either plate
to the substrate draws no current through that source. It takes each
capacitance from the imaginary part of that current over 2 pi f. The deck
measures one kit ``cap_cmim`` of the same w and l in the same way, and
prints ``c_err_pct``, which is abs(C(TOP, BOT) / (N x C(unit)) - 1) x 100,
once for each array. It also prints the signed ``CELL_c_dev_pct``, the
array's capacitance ``CELL_c_pf`` in pF and the unit's ``CELL_unit_ff`` in
fF. The deck takes each array's N, w and l from ``build/bench/params.sp``,
which ``make`` writes from the case file.

``tests/test_cap_bench.py`` checks the deck's scale against the kit's own
figures. The kit's typical MIM capacitance is 1.5 fF/um2 of area and
0.04 fF/um of perimeter, so a unit of 32.2 um holds 1555.26 fF + 5.15 fF =
1560.41 fF and one of 20 um 603.20 fF. The deck reads 1560.41 fF and
603.20 fF at tt and 27 C, and the test allows 1 %. The test then runs the
deck on the schematic netlists with one unit removed from a copy of one
array's netlist, and with one unit repeated. It reads -1/N and +1/N within
0.001 percentage points, which is -1.5625 % and +1.5625 % for cap_100p and
-11.11 % and +11.11 % for cap_ring3, and 0 for the other array.

The error comes from the wiring between the units. The TOP sheet covers the
0.6 um gaps between the units of cap_100p, 2180 um2 in all, over the
Metal5 sheet. At the 42.7 aF/um2 that the kit's Magic rules give TopMetal1
over Metal5, that is 93 fF. The sheet's edge adds at most 69 fF more at
65.9 aF/um over its 1047 um. The extracted 121 fF between TOP and BOT lies
between the two sums and gives the 0.12 % below. The gap and edge
capacitance of a unit shrinks more slowly than its MIM, so small units read
more. In signoff
runs of a scratch configuration on 2026-12-25, made while the generator was
written and not kept, cap_ring3 read 1.90 % with units of 10 um, 1.25 %
with 15 um and 0.89 % with 20 um.

.. list-table:: Capacitor array figures on the extracted layouts (signoff run signoff/primitives.toml, commit 2795741, 2026-12-25)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - error against the units, worst of both arrays (limit 2 %)
     - 0.886 %
     - cap_ring3, tt_rtyp_ctyp, sf_rtyp_ctyp and fs_rtyp_ctyp, -40 C
   * - error against the units, cap_100p worst
     - 0.122 %
     - the same corners, -40 C
   * - capacitance of cap_100p and cap_ring3
     - 99.99 pF and 5.477 pF
     - tt_rtyp_ctyp, 27 C
   * - area of cap_100p and cap_ring3
     - 69,695 and 12,196 um2
     - signoff's lvs figure
   * - wiring capacitance of cap_100p and cap_ring3
     - 683.9 fF and 163.3 fF
     - signoff's pex figure, to every net including the substrate
   * - run time of lvs and pex on all eight cells
     - 1.1 s and 1.8 s
     - the same run, which took 44 s in all

The row cap_value is judged at typical capacitance only, because the kit's
capacitance corners move every unit alike. Both arrays extract with rc
parasitics. A 14 x 14 array with its ring, which holds 256 units, passed drc
and lvs in a scratch run and took about a second in each of lvs and pex.

A missing unit in cap_100p changes its value by 1/64, which is 1.56 % and
inside the 2 % limit, so the row cap_value alone does not catch it. lvs
does. With one unit removed from a copy of the schematic, a scratch lvs run
on 2026-12-25 failed on the merged MIM area, 65,321 um2 in the schematic
against 66,358 um2 in the layout.
