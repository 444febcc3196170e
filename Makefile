# Midrib: build, test and sign off

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds sky130A)
endif

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

MOS_LEAVES := nfet_01v8_unit nfet_01v8_lvt_unit nfet_03v3_nvt_unit pfet_01v8_unit
LEAVES := $(MOS_LEAVES) pnp_05v5_unit res_xhigh_po_unit cap_mim_m3_1_unit
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all leaves tiles test unit signoff signoff-primitives signoff-ztcref pending venv clean

all: leaves tiles

leaves: $(LEAVES:%=build/gds/%.gds)

tiles: $(MOS_LEAVES:%=build/mag/tile_%.mag)

# One run folder per cell, so that make -j keeps Magic's files apart.
build/gds/%.gds: leaf/%.mag layout/write_gds.tcl
	@mkdir -p build/gds build/run/gds/$*
	cd build/run/gds/$* && MIDRIB_CELL=$* MIDRIB_GDS=$(CURDIR)/$@ MIDRIB_MAG_PATH=$(CURDIR)/leaf \
	  $(MAGIC) $(CURDIR)/layout/write_gds.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }

build/mag/tile_%.mag: leaf/%.mag layout/leaf_tile.py checks/leafpins.py
	@mkdir -p build/mag
	python3 layout/leaf_tile.py $< $@

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

unit: $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: signoff-primitives signoff-ztcref

# signoff empties and owns build/signoff/NAME, one folder per configuration.
signoff-primitives: tiles
	signoff run signoff/primitives.toml

signoff-ztcref:
	signoff run signoff/ztcref.toml

pending:
	@echo "signoff/pending ($$(grep -c . signoff/pending) rows):"
	@cat signoff/pending

test: unit all signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
