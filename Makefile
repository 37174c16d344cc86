# giesta build and tests
#
# make            every view of every case in tests/cases, and the regulator's netlist
# make test       unit tests, then signoff on the primitives and the regulator, then the pending list
# make signoff    signoff run on the primitives and the regulator
# make check-layout  dummies and closed guard rings of every cell that holds a mirror or pair
# make test-dc    tests of the dc testbench, its post script and the regulation study
# make crossings  the regulator's dc testbench at the corner crossings, outside make test

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON := .venv/bin/python
CASES := $(sort $(wildcard tests/cases/*.toml))
SOURCES := $(shell find giesta -name '*.py')
TOOLS := klayout magic netgen ngspice xschem openvaf signoff

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Give KLayout a temporary folder inside this build. The kit's PCell library
# writes and deletes files of fixed names there, so two builds that share
# /tmp, such as signoff's fault copies, break each other's PCells.
SCRATCH := $(CURDIR)/build/tmp

.PHONY: all views gds spice sym lef probe test unit test-dc crossings check-layout signoff signoff-full tools clean

all: gds spice sym lef

# Stop on a missing tool, naming it
tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "make: the tool '$$tool' is not on PATH; giesta needs it" >&2; exit 1; }; \
	done

# Install the pinned packages
.venv/installed: requirements.lock
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.lock
	touch $@

# Generate every cell: laygo2 export, netlist, bench parameters
build/cells.list: .venv/installed $(CASES) $(SOURCES) | tools
	$(PYTHON) -m giesta.cases $(CASES) >/dev/null
	$(PYTHON) -m giesta.build $(CASES)

views: build/cells.list
spice: build/cells.list build/spice/ldo.spice
sym: build/cells.list
probe: build/cells.list

# Netlist the regulator's schematic with xschem, after the primitives'
# symbols and netlists. The netlists that the symbols include are written
# into it, so that signoff and fault copies of the project read no other file.
BLOCKS := $(wildcard blocks/*.sch blocks/*.sym)

build/spice/ldo.spice: $(BLOCKS) build/cells.list | tools
	$(PYTHON) -m giesta.export.schematic blocks/ldo.sch $@ --library build/sym --library blocks --work build/xschem

# Assemble each cell's GDS in KLayout, once for each new cell list
gds: build/gds/assembled

build/gds/assembled: build/cells.list
	@mkdir -p build/gds $(SCRATCH)
	@while read -r cell; do \
	  TMPDIR=$(SCRATCH) klayout -zz -r giesta/export/assemble.py -rd input=build/lg2/$$cell.json -rd output=build/gds/$$cell.gds; \
	done < build/cells.list
	@touch $@

# Write each cell's LEF abstract from its GDS and netlist
lef: build/lef/written

build/lef/written: build/gds/assembled
	$(PYTHON) -m giesta.export.lef $$(cat build/cells.list)
	@touch $@

# Check the dummies and guard rings of each cell that holds a mirror or pair.
# Guard ring and dummy row cells hold none, and the check fails a cell without one.
check-layout: gds
	@test -s build/check-layout.list || { echo "make: no cell holds a mirror or pair to check" >&2; exit 1; }
	@status=0; \
	while read -r cell; do \
	  $(PYTHON) -m giesta.checks.matching $$cell || status=1; \
	done < build/check-layout.list; \
	exit $$status

unit: .venv/installed
	$(PYTHON) -m pytest -q tests

# Run the tests of the dc testbench, its post script and the regulation study
test-dc: .venv/installed
	$(PYTHON) -m pytest -q tests/test_dc_bench.py tests/test_regulation.py

# Run the regulator's dc testbench at the corner crossings that the short
# form leaves out, two runs at a time
crossings: spice
	$(PYTHON) -m giesta.study.crossings -j 2

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/ldo.toml

signoff-full: all
	signoff run signoff/primitives.toml
	signoff run signoff/ldo.toml
	@echo "make: the regulator's full configuration ldo_full is not built yet; see signoff/pending"

# Print the pending list last, whatever failed before it
test: all
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/ldo.toml || status=1; \
	echo; echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
