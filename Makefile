#------------------------------------------------------------------------------
# Makefile             Views of the AqsCMOS library from source
#------------------------------------------------------------------------------

VENV      := .venv
PYTHON    ?= $(VENV)/bin/python
PACKAGES   = $(VENV)/installed
SIGNOFF   ?= signoff

# library cells, and the pd2nw reference cell in its own configuration; the
# Liberty and the Verilog with delays cover the characterised cells, and the
# other cells keep their functional models in cells/ until they join
LIBRARY   := aqs_inv_1 aqs_xor2_1 aqs_xnor2_1
CHARACTERISED := aqs_inv_1
REFERENCE := aqs_pd2nw_inv_1
CONFIGS   := signoff/aqs.toml signoff/pd2nw.toml

CORNERS   := tt_025C_1v80 ss_025C_1v60
JOBS      ?= $(shell nproc)

CELLS     := $(LIBRARY) $(REFERENCE)
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
NETLIST   := $(LIBRARY:%=build/extracted/%.spice) $(REFERENCE:%=build/extracted_rs0/%.spice)
LIB       := $(CORNERS:%=build/lib/aqs_%.lib)
VERILOG   := $(CHARACTERISED:%=build/verilog/%.v)

# the slice of block/, on the kit's technology LEF, cells and tap
KIT_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BLOCK_LEF := $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef $(KIT_HD)/lef/sky130_fd_sc_hd.lef $(LIBRARY:%=lef/%.lef)
BLOCK_GDS := $(KIT_HD)/gds/sky130_fd_sc_hd.gds $(LIBRARY:%=build/gds/%.gds)
BLOCK     := build/block

.PHONY: all gds lef extracted lib verilog block views test pytest signoff clean

all: gds lef extracted lib verilog block

# Python packages of the layout generators and tests
$(PACKAGES): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: layout/%.py layout/sky130.py layout/cdc.py layout/stage.py cells/%.spice $(PACKAGES)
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

build/lib/aqs_%.lib: $(CHARACTERISED:%=build/char/%.done) char/liberty.py $(CHARACTERISED:%=build/lef/%.lef)
	$(PYTHON) char/liberty.py $(CHARACTERISED:%=build/char/%.$*.json) --lef build/lef/{cell}.lef -o $@

build/verilog/%.v: $(LIB) char/verilog.py
	$(PYTHON) char/verilog.py $* $(LIB) --verilog $@

# Placed and routed slice: the netlist must use every library cell, and the
# report fails on clock wiring off met2 and met3, on rows of one orientation
# or on a cell beyond the tap distance.
block: $(BLOCK)/report.txt

$(BLOCK)/6_final.odb: block/aqs_slice.v block/aqs_slice.sdc block/flow.tcl block/aclk.tcl block/uses.py \
                      $(LIBRARY:%=lef/%.lef) lib/aqs_tt_025C_1v80.lib signoff/aqs.toml
	@mkdir -p $(@D)
	python3 block/uses.py signoff/aqs.toml block/aqs_slice.v
	BLOCK_OUT=$(@D) LIBRARY_LEF="$(LIBRARY:%=lef/%.lef)" LIBRARY_LIB=lib/aqs_tt_025C_1v80.lib BLOCK_THREADS=$(JOBS) \
	    openroad -exit -no_init block/flow.tcl > $(@D)/flow.log 2>&1 || { tail -20 $(@D)/flow.log; exit 1; }
	@tail -1 $(@D)/flow.log

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb block/stream.py block/sky130hd.map $(LIBRARY:%=build/gds/%.gds) $(PACKAGES)
	$(PYTHON) block/stream.py $(@D)/6_final.def -o $@ --lef $(BLOCK_LEF) --gds $(BLOCK_GDS)

$(BLOCK)/report.txt: $(BLOCK)/6_final.gds block/report.py
	python3 block/report.py $(@D)/6_final.def --config signoff/aqs.toml --lef $(BLOCK_LEF) \
	    --run-time $(@D)/flow.tcl.txt -o $@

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
