#------------------------------------------------------------------------------
# Makefile             Views of the AqsCMOS library from source
#------------------------------------------------------------------------------

VENV      := .venv
PYTHON    ?= $(VENV)/bin/python
PACKAGES   = $(VENV)/installed
SIGNOFF   ?= signoff

# library cells, and the pd2nw reference cell in its own configuration
LIBRARY   := aqs_inv_1
REFERENCE := aqs_pd2nw_inv_1
CONFIGS   := signoff/aqs.toml signoff/pd2nw.toml

CELLS     := $(LIBRARY) $(REFERENCE)
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
NETLIST   := $(REFERENCE:%=build/extracted_rs0/%.spice)
ISLANDS   := $(REFERENCE:%=build/extracted_islands/%.spice)

.PHONY: all gds lef extracted views test pytest signoff clean

all: gds lef extracted

# Python packages of the layout generators and tests
$(PACKAGES): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: layout/%.py layout/sky130.py layout/cdc.py cells/%.spice $(PACKAGES)
	$(PYTHON) layout/$*.py --schematic cells/$*.spice -o $@

build/lef/%.lef: build/gds/%.gds cells/%.spice layout/lefout.py
	@mkdir -p $(@D)
	$(PYTHON) layout/lefout.py $< cells/$*.spice -o $@

# Magic's netlist of the reference cell, rs_int=0 on each pd2nw instance
# (hazard P2), then a junction to the substrate for each n-well island.
# signoff refuses the last as holding devices the schematic lacks, so it is
# built only to prove that every island lands on one net.
extracted: $(NETLIST) $(ISLANDS)

build/extracted/%.spice: build/gds/%.gds build/lef/%.lef
	$(SIGNOFF) extract signoff/pd2nw.toml -D rs_int_zero= --to build/extracted $*

build/extracted_rs0/%.spice: build/extracted/%.spice bench/zero_rs_int.py
	@mkdir -p $(@D)
	python3 bench/zero_rs_int.py $< $@

build/extracted_islands/%.spice: build/extracted_rs0/%.spice build/gds/%.gds bench/islands.py bench/zero_rs_int.py
	@mkdir -p $(@D)
	$(PYTHON) bench/islands.py $< build/gds/$*.gds $@

# committed copies of the generated views
views: all
	cp $(LEF) lef/

test: all pytest signoff

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Both configurations run whole; the first failure does not hide the second.
signoff: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
