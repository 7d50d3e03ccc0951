# Pendulum AqsCMOS cells for SKY130

Adiabatic quasi-static CMOS (AqsCMOS) standard cells that drop into
sky130_fd_sc_hd rows. Each logic stage is a current direction control (CDC)
device after the thesis Adiabatic Low Power CMOS (chapters 3 and 4): the output
is charged from the clock ACLKP through pfet_01v8_hvt pull-ups and the p+/n-well
diode D1, and discharged through diode D2 and nfet_01v8 pull-downs into the
clock ACLKN. The diodes are sky130_fd_pr__diode_pd2nw_05v5, each in an n-well
island at its cathode potential. In DC mode ACLKP is held at VDD and ACLKN at
0 V, and every cell is a reduced-swing static gate; in adiabatic mode the clocks
come from a half adiabatic clock generator.

The cells sit on the unithd site, share the kit's met1 rails and are tied by the
kit's sky130_fd_sc_hd__tapvpwrvgnd_1. ACLKP and ACLKN reach each cell on met2.
The pull-ups sit in VPWR n-well segments at both cell ends, each with its own
n-tap, so the pfet body is VPWR inside the cell and there is no VPB pin. Library
cells are placed only in rows of orientation N (see doc/design_review.rst, R2).

## Cells

The library holds the following cells so far; the area is the figure
aqs_inv_1.area_um2 of the signoff run named in doc/datasheet.rst.

| Cell      | Function | Sites | Area (um2) | Kit peer              |
|-----------|----------|-------|------------|-----------------------|
| aqs_inv_1 | Y = !A   | 27    | 33.78      | sky130_fd_sc_hd__inv_1 (3.75 um2) |

The cells, benches and faults of the specification that are not built yet stand
in signoff/pending.

## Set-up

Two commands build and check everything on a fresh machine, from the project's
root:

    make        # Python packages into .venv, then GDS (build/gds) and LEF (build/lef) of every cell
    make test   # the project's pytest tests, then signoff run signoff/aqs.toml

`make views` copies the rebuilt LEF over the committed files in lef/. CI runs
`.ci/run`, which checks the tools, runs `make test` and prints signoff/pending.

The project needs these tools on the machine: the sign-off command `signoff`,
ngspice 45, Magic, Netgen and KLayout, the SKY130A kit under $PDK_ROOT, and
Python 3.11 with venv. Layouts are drawn in Python with laygo2 templates and
grids written for SKY130 in layout/sky130.py and layout/cdc.py, and written to
GDS with the klayout module.

## Sign-off

`signoff run signoff/aqs.toml` is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason; the list also holds every cell,
bench, fault and specification row not built yet. signoff/aqs.limits.toml is the
locked specification and is never edited here.

## Folders

The repository keeps one folder for each concern.

| Folder  | Content |
|---------|---------|
| cells/  | schematics (written by hand) and Verilog models |
| layout/ | laygo2 technology set-up, CDC building blocks, one generator per cell, LEF writer |
| lef/    | committed LEF, written by layout/lefout.py |
| bench/  | own ngspice benches, run by signoff as command benches |
| signoff/| configuration, locked limits, pending list |
| tests/  | pytest tests; tests/cases (own inputs), tests/fixtures, tests/faults |
| doc/    | datasheet (datasheet.rst) and design review (design_review.rst) |
