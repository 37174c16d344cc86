# giesta

giesta is a Python library of laygo2 layout primitives for IHP SG13G2 3.3 V
CMOS, built on the kit's sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim
devices. The blocks planned on these primitives are a capless linear regulator
and a constant-gm bias block.

This release holds the technology layer, seven primitives and the layout
check of dummies and guard rings. The primitives are the guard ring, the
dummy row, the current mirror, the common-centroid differential pair, the
segmented pass array, the divider ladder and the cap_cmim array. Each cell
has a layout, a netlist, a LEF abstract and an xschem symbol. It also holds
the capless regulator's schematic, blocks/ldo.sch, with the constant-gm bias
core, blocks/bias_core.sch, and the regulator's output voltage, loop gain,
load step, open sense pin, dc (regulation, dropout and current), start-up
and supply gain testbenches, which signoff runs on the schematic at the
corners of the short form. The regulator has no layout yet.
Everything else that is planned, and every figure that is not met yet, is
listed in signoff/pending.

## Requirements

You need the EDA tools klayout, magic, netgen, ngspice, xschem and openvaf on
your PATH, and the `signoff` tool, which judges what the project builds. `make`
stops with the name of any tool that it cannot find.

PDK_ROOT must point at a folder that holds ihp-sg13g2.

You also need Python 3.11 or later. The Python packages are pinned in
requirements.lock, and the first `make` creates .venv and installs them there.
They are laygo2 0.6.9, matplotlib and PyYAML (which laygo2 imports), numpy,
scipy, spicelib, gdstk, klayout and pytest.

## Using it

You build every view of every cell in tests/cases/ with

    make

The views are written to build/, and nothing is written outside build/ and
.venv. You run the tests with

    make test

It runs the unit tests, the layout check (`make check-layout`), `signoff run
signoff/primitives.toml` and `signoff run signoff/ldo.toml`, and it prints
signoff/pending last. The last line that signoff prints is its verdict. Only
SIGNOFF PASS means that the cells are signed off. SIGNOFF OPEN means that some
items failed and that every one of them is listed in signoff/pending. signoff
writes its full report to build/signoff/NAME/report.json, where NAME is
primitives or ldo.

    make crossings

runs the regulator's dc testbench at 16 corner crossings that the short
form leaves out, outside `make test`, and exits 1 when a point misses a
limit and 2 when a run is void.

## Case files

The parameters of each cell come from a case file in tests/cases/, which is
TOML. Each primitive kind has an array of tables, and each table is one cell.
tests/cases/primitives.toml holds the default cells, and
tests/cases/ldo.toml holds the regulator's five capacitor arrays. The comment
beside each key gives its unit.

    [[mirror]]
    name = "mirror_n4"             # cell name
    device = "nmos"                # nmos or pmos
    w = 2.0                        # um, finger width
    l = 1.0                        # um, gate length
    fingers = 2                    # count, of one unit device
    multiplier = 1                 # count, unit devices on the input side
    ratio = [4]                    # count, output k has ratio[k] x multiplier unit devices
    dummies = 1                    # count, dummy fingers at each row end
    guard_ring = "ptap"            # ptap, ntap or none
    iin_ua = 10.0                  # uA, the testbench's input current

| table | key | type | unit | meaning |
|---|---|---|---|---|
| every table | name | string | | cell name of lower case letters, digits and underscores that starts with a letter, unique in the file |
| guard_ring | tap | "ptap" or "ntap" | | ptap1 ring in the substrate or ntap1 ring in an n-well |
| guard_ring | inner_width | number | um | width of the box inside the ring |
| guard_ring | inner_height | number | um | height of the box inside the ring |
| dummy_row, mirror, pair | device | "nmos" or "pmos" | | sg13_hv_nmos or sg13_hv_pmos |
| dummy_row, mirror, pair | w | number | um | finger width |
| dummy_row, mirror, pair | l | number | um | gate length |
| dummy_row | fingers | integer | | fingers in the row |
| mirror, pair | fingers | integer | | fingers of one unit device |
| mirror | multiplier | integer | | unit devices on the input side |
| mirror | ratio | list of integers | | output k has ratio[k] x multiplier unit devices |
| pair | multiplier | integer | | groups of four unit devices (ABBA on top, BAAB below) in each row |
| mirror, pair | dummies | integer | | dummy fingers at each end of each row |
| mirror, pair | guard_ring | "ptap", "ntap" or "none" | | ring around the cell |
| mirror | iin_ua | number | uA | input current of the testbench |
| pair | id_ua | number | uA | drain current of each side in the testbench |
| pair | vcm_v | number | V | input common-mode voltage of the testbench |
| pass_array | w | number | um | finger width |
| pass_array | l | number | um | gate length |
| pass_array | fingers | integer | | fingers of one segment |
| pass_array | columns | integer | | segments along each row |
| pass_array | rows | integer | | rows of segments |
| pass_array | guard_ring | "ntap" or "none" | | n-tap ring around the array, or one n-tap bar below it |
| ladder | device | "rppd" or "rhigh" | | kit resistor of every unit |
| ladder | w | number | um | body width of one unit |
| ladder | l | number | um | body length of one unit, between its heads |
| ladder | units | integer | | units in series between T0 and TN |
| ladder | dummies | integer | | dummy units at each end of the row |
| ladder | guard_ring | "ptap" or "none" | | ring around the cell |
| ladder | vtop_v | number | V | voltage across the ladder in the testbench |
| cap_array | w | number | um | width of one unit's MIM |
| cap_array | l | number | um | length of one unit's MIM |
| cap_array | columns | integer | | units in each row |
| cap_array | rows | integer | | rows of units |
| cap_array | dummy_ring | true or false | | a ring of dummy units of the same size around the grid, both plates on BOT |

The mirror's ports are IN and OUT1 to OUTk, one for each entry of ratio, with
S and B. The pair's ports are INP, INN, OUTP, OUTN, S and B, and OUTP is the
drain of the device whose gate is INP. The ladder's ports are T0 to TN, one for each joint and
end of its N units, and B. You may write a number as an integer (2 for 2.0), but you must write an
integer without a decimal point.

`make` reads every case file first. A missing key, a value of the wrong type, an
unknown key, a string outside the allowed list, an unknown primitive table or
a cell name used twice stops it with a message that names the file, the case,
the key and what is allowed. You can check a file alone with

    .venv/bin/python -m giesta.cases tests/cases/primitives.toml

which prints one line for each case. The primitive itself refuses a value out
of range with a ValueError that names the parameter, its value and the
allowed range, and nothing is written to build/.

## Views

| view | file | holds |
|---|---|---|
| laygo2 export | build/lg2/CELL.json | the instances, wires, vias and pins of the laygo2 design |
| layout | build/gds/CELL.gds | one top cell, with the kit's PCells and the cell's dummy rows and ring as named subcells |
| netlist | build/spice/CELL.spice | the SPICE subcircuit |
| LEF abstract | build/lef/CELL.lef | the cell's size, a pin for each port and an obstruction over all other metal |
| symbol | build/sym/CELL.sym | the xschem symbol, which includes build/spice/CELL.spice |
| fallback report | build/report/fallback.rst | each cell and shape that laygo2 could not express and klayout.db drew instead |
| testbench parameters | build/bench/params.sp | the testbench parameters of each case (a mirror's input current and ratios, a pair's current and common mode, a pass array's total size, a ladder's voltage and unit count, a cap array's unit count and size), from the case file |
| layout check list | build/check-layout.list | the cells that `make check-layout` checks |
| regulator netlist | build/spice/ldo.spice | the regulator's subcircuit from blocks/ldo.sch, with every subcircuit under it |

## The regulator's schematic

blocks/ldo.sch is the regulator's xschem schematic. It places the kit's
sg13_hv_nmos and sg13_hv_pmos symbols, the bias core's symbol
blocks/bias_core.sym and the primitives' symbols from build/sym. Each kit
device's format leaves out m=, and a device of several unit widths is one
instance with ng fingers.

`make` and `make spice` netlist it after the primitives, with

    .venv/bin/python -m giesta.export.schematic blocks/ldo.sch build/spice/ldo.spice --library build/sym --library blocks --work build/xschem

xschem runs in batch mode under an empty HOME in build/xschem, with an rc file
that searches the kit's xschem folder, build/sym and blocks in that order and
writes the top level as `.subckt ldo VIN GND VREF VOUT VSENSE`. The netlists
that the primitives' symbols include are then written into build/spice/ldo.spice
once each, so that the file names no other file. A non-zero exit of xschem, a
fault in its output, a missing included netlist or a missing `.subckt ldo`
stops `make` and leaves no netlist behind. xschem's log is build/xschem/ldo.log.

The ladder's unused taps carry no-connect flags, and xschem gives each its own
net. tests/test_ldo_schematic.py netlists the schematic again and checks the
port order, the subcircuit instances and their nets, and that no ideal element
and no m= is found in the regulator or any subcircuit under it.

doc/primitives.rst describes each primitive's layout, ports and parameters,
the views, the layout check, and the testbenches of the mirror, pair, pass
array, ladder and cap array with their figures. doc/ldo.rst describes the
regulator's circuit, its compensation, its power-up hold, its studies and
its results on the schematic.
doc/design_review.rst lists each
finding of the plan's design review with the test or run that covers it.

## Continuous integration

CI runs `bash .ci/run` as root in a fresh clone with CI set to true. The
script installs the Debian packages that it needs and that are missing, which
is python3-venv when python3 is Debian's own. It runs `make test` under an
empty temporary HOME that holds the .xschem folder, then prints
signoff/pending and its wall time. It exits non-zero when `make test` fails,
and when a signoff run ends SIGNOFF FAIL, ERROR or PARTIAL or prints no
verdict. You can run it on your own machine in the same way.
