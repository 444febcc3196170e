# Midrib: build, test and sign off

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds sky130A)
endif

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

# Our Python scripts import the .mag and GDS reader from layout/lib.
export PYTHONPATH := $(CURDIR)/layout/lib

MOS_LEAVES := nfet_01v8_unit nfet_01v8_lvt_unit nfet_03v3_nvt_unit pfet_01v8_unit \
  nfet_01v8_ztc_unit nfet_01v8_lvt_ztc_unit
LEAVES := $(MOS_LEAVES) pnp_05v5_unit res_xhigh_po_unit cap_mim_m3_1_unit
# Every script in layout/ builds one test instance; drivers and helpers live in layout/lib.
INSTANCES := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
VENV := build/venv
PYTHON := $(VENV)/bin/python
# The venv's python is a link to the machine's, so its time stamp is not ours.
INSTALLED := $(VENV)/installed

.PHONY: all leaves extracted-leaves tiles instances rings centroid thick-oxide overhang analysis analysis-check test unit signoff signoff-primitives signoff-ztcref crossings pending venv clean

all: leaves tiles instances

leaves: $(LEAVES:%=build/gds/%.gds)

tiles: $(MOS_LEAVES:%=build/mag/tile_%.mag)

# The leaf cells as Magic extracts them, for the reference's psr_extracted bench
extracted-leaves: $(LEAVES:%=build/extracted/leaf/%.spice)

instances: $(INSTANCES:%=build/mag/%.mag)

# One run folder per cell, so that make -j keeps Magic's files apart.
build/gds/%.gds: leaf/%.mag layout/lib/write_gds.tcl
	@mkdir -p build/gds build/run/gds/$*
	cd build/run/gds/$* && MIDRIB_CELL=$* MIDRIB_GDS=$(CURDIR)/$@ MIDRIB_MAG_PATH=$(CURDIR)/leaf \
	  $(MAGIC) $(CURDIR)/layout/lib/write_gds.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }

# signoff empties the --out folder first, so the log lies beside it.
build/extracted/leaf/%.spice: leaf/%.mag signoff/primitives.toml
	@mkdir -p build/run/extract
	signoff extract signoff/primitives.toml $* --out build/run/extract/$* --to build/extracted/leaf \
	  > build/run/extract/$*.log 2>&1 || { tail -n 20 build/run/extract/$*.log; exit 1; }

build/mag/tile_%.mag: leaf/%.mag layout/lib/leaf_tile.py layout/lib/layout_files.py
	@mkdir -p build/mag
	python3 layout/lib/leaf_tile.py $< $@

# Test instances from the midrib procs; Magic writes the .mag and the GDS together.
build/mag/%.mag build/gds/%.gds: layout/%.tcl layout/lib/build.tcl layout/lib/abut_rings.tcl midrib/*.tcl $(LEAVES:%=leaf/%.mag)
	@mkdir -p build/mag build/gds build/run/layout/$*
	cd build/run/layout/$* && MIDRIB_CELL=$* MIDRIB_ROOT=$(CURDIR) MIDRIB_MAG=$(CURDIR)/build/mag/$*.mag \
	  MIDRIB_GDS=$(CURDIR)/build/gds/$*.gds $(MAGIC) $(CURDIR)/layout/lib/build.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }

rings: instances $(INSTALLED)
	$(PYTHON) checks/ring.py tests/cases/rings.tsv build/gds

centroid: instances $(INSTALLED)
	$(PYTHON) checks/centroid.py tests/cases/matched.tsv build/gds

# The kit's rules at the edge of the thick oxide, which Magic's DRC does not check on tap
thick-oxide: leaves instances $(INSTALLED)
	$(PYTHON) checks/thick_oxide.py $(LEAVES:%=build/gds/%.gds) $(INSTANCES:%=build/gds/%.gds)

# How far each leaf's layers reach past its box, the table in leaf/README.md
overhang: leaves $(INSTALLED)
	$(PYTHON) checks/overhang.py tests/cases/overhang.tsv build/gds

# Hand analysis: the PTAT law, the ZTC sweeps, the fit, the solution, its check against ngspice and the sizes.
SIZING ?= analysis/sizing.json
ANALYSIS = cd analysis && ../$(PYTHON)
analysis: $(INSTALLED)
	$(ANALYSIS) ptat.py
	$(ANALYSIS) ztc.py
	$(ANALYSIS) fit.py
	$(ANALYSIS) solve.py
	$(ANALYSIS) crossing.py
	$(ANALYSIS) size.py --out $(CURDIR)/$(SIZING)

# The committed sizes must be what the analysis gives on this machine. Decisive fields, those that pick the
# layout, must match exactly, and other numbers within the relative tolerance stated in analysis/compare.py.
analysis-check: $(INSTALLED)
	$(MAKE) --no-print-directory analysis SIZING=build/analysis/sizing.json
	$(PYTHON) analysis/compare.py analysis/sizing.json build/analysis/sizing.json || { echo "analysis/sizing.json differs from what make analysis gives"; exit 1; }

venv: $(INSTALLED)

$(INSTALLED): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

unit: $(INSTALLED) extracted-leaves
	$(PYTHON) -m pytest -q -rx -p no:cacheprovider tests

signoff: signoff-primitives signoff-ztcref

# signoff empties and owns build/signoff/NAME, one folder per configuration.
signoff-primitives: tiles instances
	signoff run signoff/primitives.toml

signoff-ztcref: extracted-leaves
	signoff run signoff/ztcref.toml

# The six pairings of process and resistor corner that the locked corners leave out, outside CI (about 9 CPU-minutes).
# It writes its table into doc/ztcref.rst and needs a checkout with no changes to what it simulates.
crossings:
	python3 benches/crossings.py --write

pending:
	@echo "signoff/pending ($$(grep -c . signoff/pending) rows):"
	@cat signoff/pending

test: unit all rings centroid thick-oxide overhang analysis-check signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
