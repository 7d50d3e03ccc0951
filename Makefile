#------------------------------------------------------------------------------
# Makefile             Views of the AqsCMOS library from source
#------------------------------------------------------------------------------

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/aqs.toml

CELLS   := aqs_inv_1
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds lef views test pytest signoff clean

all: gds lef

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: layout/%.py layout/sky130.py layout/cdc.py cells/%.spice
	$(PYTHON) layout/$*.py --schematic cells/$*.spice -o $@

build/lef/%.lef: build/gds/%.gds cells/%.spice layout/lefout.py
	@mkdir -p $(@D)
	$(PYTHON) layout/lefout.py $< cells/$*.spice -o $@

# committed copies of the generated views
views: all
	cp $(LEF) lef/

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
