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

CORNERS   := tt_025C_1v80 ss_025C_1v60
JOBS      ?= $(shell nproc)

CELLS     := $(LIBRARY) $(REFERENCE)
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
NETLIST   := $(LIBRARY:%=build/extracted/%.spice) $(REFERENCE:%=build/extracted_rs0/%.spice)
LIB       := $(CORNERS:%=build/lib/aqs_%.lib)
VERILOG   := $(LIBRARY:%=build/verilog/%.v)

.PHONY: all gds lef extracted lib verilog views test pytest signoff clean

all: gds lef extracted lib verilog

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

# The netlists that signoff simulates, for the own tests: signoff extract's
# for library cells, and for the reference cell the same with rs_int=0 on each
# pd2nw instance (hazard P2).
extracted: $(NETLIST)

$(LIBRARY:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds build/lef/%.lef
	$(SIGNOFF) extract signoff/aqs.toml --to build/extracted $*

$(REFERENCE:%=build/magic/%.spice): build/magic/%.spice: build/gds/%.gds build/lef/%.lef
	$(SIGNOFF) extract signoff/pd2nw.toml -D rs_int_zero= --to build/magic $*

build/extracted_rs0/%.spice: build/magic/%.spice bench/zero_rs_int.py
	@mkdir -p $(@D)
	python3 bench/zero_rs_int.py $< $@

# DC-mode characterisation of each library cell at every corner, then the
# Liberty of each corner and the Verilog models with delays from it
lib: $(LIB)
verilog: $(VERILOG)

CHARACTERISER := char/characterise.py char/index.toml bench/configuration.py bench/benchlib.py signoff/aqs.toml

build/char/%.done: build/extracted/%.spice $(CHARACTERISER) $(PACKAGES)
	$(PYTHON) char/characterise.py signoff/aqs.toml --cells $* --out build/char --jobs $(JOBS)
	touch $@

build/lib/aqs_%.lib: $(LIBRARY:%=build/char/%.done) char/liberty.py $(LIBRARY:%=build/lef/%.lef)
	$(PYTHON) char/liberty.py $(LIBRARY:%=build/char/%.$*.json) --lef build/lef/{cell}.lef -o $@

build/verilog/%.v: $(LIB) char/verilog.py
	$(PYTHON) char/verilog.py $* $(LIB) --verilog $@

# committed copies of the generated views
views: all
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) cells/

test: all pytest signoff

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Both configurations run whole; the first failure does not hide the second.
signoff: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
