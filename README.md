# Pendulum AqsCMOS cells for SKY130

Adiabatic quasi-static CMOS (AqsCMOS) standard cells that drop into
sky130_fd_sc_hd rows. Each logic stage is a current direction control (CDC)
device after the thesis Adiabatic Low Power CMOS (chapters 3 and 4): the output
is charged from the clock ACLKP through pfet_01v8_hvt pull-ups and diode D1, and
discharged through diode D2 and nfet_01v8 pull-downs into the clock ACLKN. In
DC mode ACLKP is held at VDD and ACLKN at 0 V, and every cell is a
reduced-swing static gate; in adiabatic mode the clocks come from a half
adiabatic clock generator.

## Diodes

The specification names the kit's p+/n-well diode sky130_fd_pr__diode_pd2nw_05v5
for D1 and D2. That junction is also the emitter and base of the kit's vertical
PNP into the grounded substrate, and with the PNP in place no pd2nw gate switches
within 10 ns at the slow corner: the pd2nw inverter rises in about 1.2 us at ss
(doc/datasheet.rst, section 5). The library's cells therefore use
diode-connected transistors, the other device that the thesis compares (section
4.1.3.1): D1 is a pfet_01v8_hvt and D2 an nfet_01v8, each with its gate on the
output. This departure stands as the row plan:spec_diode of signoff/pending
until the specification settles the diode.

The pd2nw inverter is kept as the reference cell aqs_pd2nw_inv_1, signed off and
measured in its own configuration signoff/pd2nw.toml, with and without the PNP.
It is not a library cell and is never placed in a block.

## Cells

The library holds the following cells so far. The area is the figure
CELL.area_um2 of the signoff run named in doc/datasheet.rst.

| Cell            | Function      | Sites | Area (um2) | Kit peer                            |
|-----------------|---------------|-------|------------|-------------------------------------|
| aqs_inv_1       | Y = !A        | 15    | 18.77      | sky130_fd_sc_hd__inv_1 (3.75 um2)   |
| aqs_xor2_1      | X = A ^ B     | 43    | 53.80      | sky130_fd_sc_hd__xor2_1 (8.76 um2)  |
| aqs_xnor2_1     | Y = !(A ^ B)  | 42    | 52.55      | sky130_fd_sc_hd__xnor2_1 (8.76 um2) |
| aqs_pd2nw_inv_1 | Y = !A        | 27    | 33.78      | reference cell, pd2nw diodes        |

Both XOR2 cells are three stages: aqs_xor2_1 a NAND2, an OAI21 on A, B and
the NAND2's output, and an inverter; aqs_xnor2_1 a NOR2, an AOI21 and an
inverter. No form of architecture 2.3 met both the stated margin and the
balance, and the inverter stage gives both (doc/datasheet.rst, section 8).
Their Liberty comes with the next issue. Until then they keep the functional
models cells/CELL.v written by hand, and their liberty and arcs items stand
in signoff/pending.

A library cell has the kit's frame: met1 rails, the row n-well from
y = 1.305 um to 2.91 um, no taps (the row's sky130_fd_sc_hd__tapvpwrvgnd_1 ties
VPB and VNB), and ACLKP and ACLKN on vertical met2 tracks. Each cell carries its
own compensation capacitors from ACLKP and ACLKN to VGND and VPWR, so that the
clock capacitance ratio C_P / C_N stays within 0.733 to 1.00 in every input
state at the two signed corners, both at 25 C; with both inputs low the XOR2
cells leave the band at 100 C and at the planned fast corner. Each cell is
drawn at its least scale: its devices are the fewest whole fingers at which its
margins, balance, delays and clock load hold on the extracted cell
(doc/datasheet.rst, section 3.5).
The cells, benches and faults of the specification that are not built yet stand
in signoff/pending.

## Layout

Every library cell is a short description in layout/CELL.py for the stage
generator layout/stage.py: its stages, each a pull-up and a pull-down network
of at most two devices in series with parallel branches, the diodes D1 and D2,
and the compensation capacitors of each clock. The device sizes come from the
schematic cells/CELL.spice, each device written as the fingers that the layout
draws (w per finger, m fingers). The generator places the pfets in the n-well
row and the nfets below it on the laygo2 templates and grids of
layout/sky130.py, joins the gates through contacts on one row between the two,
routes the nets on the hd met1 tracks (and on met2 where that row is taken),
and refuses a network three devices high, a finger narrower than 0.42 um and
a cell wider than 56 sites. The AOI21 pull-up of aqs_xnor2_1, (A or B) in
series with N from the output's side, is written as two series branches with
a second N device (XP2N and XP2M); the OAI21 pull-down of aqs_xor2_1 likewise
(XN2N and XN2M). Series devices of two fingers, a merged OAI21 pull-down and
the plain and balanced XOR2 forms are beyond the generator so far
(signoff/pending, plan:miss:stage_generator_forms).

## Stated swing and Liberty

Library cells are reduced-swing gates. Every input is driven at the stated
levels L and H. At the two signed corners, both at 25 C, every output reaches
beyond them within the logic step, so any output can drive any input of the
library. At tt, 100 C the stated swing fails: with its inputs at exactly L and
H, each cell gives an output on the wrong side of the stated level in some
state, though cells driven by library cells still switch each other there. The
levels are shares of VDD, set in signoff/aqs.toml as `levels` with the logic
step `step_ns`.

| Figure         | Value               |
|----------------|---------------------|
| L              | 0.368 VDD           |
| H              | 0.528 VDD           |
| logic step     | 100 ns              |

The Liberty files lib/aqs_tt_025C_1v80.lib and lib/aqs_ss_025C_1v60.lib are
DC mode (ACLKP at VDD, ACLKN at 0 V) and are generated by char/ from the
netlists that signoff extracts. Input thresholds are shares of the stated
swing and output thresholds shares of VDD, so every delay is taken at the
middle of the stated swing (0.448 VDD). Output slews are taken on the output's
own swing. Each arc starts from the operating point with its input at L or H.
A cell whose input has rested at the deeper level of a held driver is slower
than its tables, 1.7 to 2.2 times at the balance reference point
(doc/datasheet.rst, sections 4.3 and 4.4). The Verilog model
cells/aqs_inv_1.v takes its delays from the slower corner's tables. The
reference cell has stated levels of its own in signoff/pd2nw.toml and no
Liberty.

## Set-up

Two commands build and check everything on a fresh machine, from the project's
root:

    make        # Python packages into .venv, then GDS, LEF, the signed-off netlists,
                # the characterisation, Liberty and Verilog, and the routed block in build/
    make test   # the project's pytest tests, then signoff run on both configurations

`make views` copies the rebuilt LEF, Liberty and Verilog over the committed
files in lef/, lib/ and cells/. The characteriser prints its run time for each
cell and corner; `JOBS=N` sets how many ngspice runs share the cores. CI runs
`.ci/run`, which checks the tools, runs `make test` and prints signoff/pending.

The project needs these tools on the machine: the sign-off command `signoff`,
ngspice 45, Magic, Netgen, KLayout, OpenROAD and Icarus Verilog, the SKY130A kit under $PDK_ROOT, and
Python 3.11 with venv. Layouts are drawn in Python with laygo2 templates and
grids written for SKY130 in layout/sky130.py, and written to GDS with the
klayout module.

bench/scale.py sweeps the device sizes of a cell over a grid of whole fingers
and runs the transfer, balance and wired balance benches on each point, on the
schematic or (with --extracted) on each point drawn and extracted in a copy
of the project, where the clock-load bench joins them. It is a design study,
not part of `make test`; run it with the Python of .venv:

    .venv/bin/python bench/scale.py signoff/aqs.toml aqs_inv_1 --points bench/scale_aqs_inv_1.toml --jobs 4

For a cell of more than one input the sweep runs every arc, driven and loaded
by aqs_inv_1, and `--stage-nets` names the inner stage outputs from which each
arc counts its stages. bench/forms/ holds the schematic, layout description
and grid of each XOR2 and XNOR2 form of the form study; `--schematic` and
`--layout` point the sweep at them, and `--drawn` draws each point to give its
sites:

    .venv/bin/python bench/scale.py signoff/aqs.toml aqs_xnor2_1 --points bench/forms/aqs_xnor2_1_two_stage.toml \
        --schematic bench/forms/aqs_xnor2_1_two_stage.spice --layout bench/forms/aqs_xnor2_1_two_stage.py \
        --drawn --clockload --stage-nets n --jobs 4

## Block

block/aqs_slice.v is the parity and compare slice in which every library cell
is placed and routed. So far it holds aqs_inv_1 as a chain of eight and as one
cell driving four, and the first level of the parity tree, an aqs_xor2_1 on
p[0] and p[1] and an aqs_xnor2_1 on p[2] and p[3]. Every input enters through
sky130_fd_sc_hd__buf_1, and every output is restored by sky130_fd_sc_hd__inv_1. `make block` first checks that the
netlist uses every cell of [library] in signoff/aqs.toml (block/uses.py), then
runs block/flow.tcl in OpenROAD and streams the GDS with the kit's and the
library's layouts (block/stream.py). ODB, DEF and GDS go to build/block/, and
signoff's routed check reads them.

The flow places the cells in unithd rows of both orientations, with
sky130_fd_sc_hd__tapvpwrvgnd_1 taps and VPWR and VGND on the kit's met1 rails
and a met4 and met5 grid. ACLKP and ACLKN enter at block pins on the bottom
edge and are laid by block/aclk.tcl as special wires: a met2 trunk in each
side margin and a met3 strap on a fixed track of every row, with a via onto
each cell's met2 pin. They never touch met1. block/report.py writes
build/block/report.txt and fails when a clock net leaves met2 and met3, when
the library cells do not occupy rows of both orientations, or when a cell lies
more than 15 um from a tap. The reference cell aqs_pd2nw_inv_1 is never placed
in the block.

## Sign-off

`signoff run signoff/aqs.toml` signs off the library and
`signoff run signoff/pd2nw.toml` the reference cell. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason; the list also holds every cell,
bench, fault and specification row not built yet. signoff/aqs.limits.toml and
signoff/pd2nw.limits.toml are the locked specification and are never edited
here. Every simulation runs with gmin at 1e-17 S for the library and 1e-16 S
for the reference cell, set once in each configuration, because leakage of
picoamperes sets the held levels.

## Folders

The repository keeps one folder for each concern.

| Folder   | Content |
|----------|---------|
| cells/   | schematics (written by hand) and Verilog models (generated from Liberty; functional and written by hand for cells not yet characterised) |
| layout/  | laygo2 technology set-up, the stage generator, one description per cell, the reference cell's generator and building blocks, LEF writer |
| lef/     | committed LEF, written by layout/lefout.py |
| lib/     | committed Liberty, written by char/liberty.py |
| char/    | characteriser, table index, Liberty and Verilog writers, driver waveform |
| bench/   | own ngspice benches, run by signoff as command benches; the size sweep and its grids; the XOR2 forms of the form study (bench/forms) |
| block/   | slice netlist and constraints, OpenROAD flow, GDS streamer, block report |
| signoff/ | configurations, locked limits, pending list |
| tests/   | pytest tests; tests/cases (own inputs), tests/fixtures, tests/faults |
| doc/     | datasheet (datasheet.rst) and design review (design_review.rst) |
