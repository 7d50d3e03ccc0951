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
(doc/datasheet.rst, section 4). The library's cells therefore use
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

| Cell            | Function | Sites | Area (um2) | Kit peer                          |
|-----------------|----------|-------|------------|-----------------------------------|
| aqs_inv_1       | Y = !A   | 45    | 56.30      | sky130_fd_sc_hd__inv_1 (3.75 um2) |
| aqs_pd2nw_inv_1 | Y = !A   | 27    | 33.78      | reference cell, pd2nw diodes      |

A library cell has the kit's frame: met1 rails, the row n-well from
y = 1.305 um to 2.91 um, no taps (the row's sky130_fd_sc_hd__tapvpwrvgnd_1 ties
VPB and VNB), and ACLKP and ACLKN on vertical met2 tracks. Each cell carries its
own compensation capacitors from ACLKP and ACLKN to VGND, so that the clock
capacitance ratio C_P / C_N stays within 0.733 to 1.00 in every input state.
The cells, benches and faults of the specification that are not built yet stand
in signoff/pending.

## Set-up

Two commands build and check everything on a fresh machine, from the project's
root:

    make        # Python packages into .venv, then GDS, LEF and the signed-off netlists in build/
    make test   # the project's pytest tests, then signoff run on both configurations

`make views` copies the rebuilt LEF over the committed files in lef/. CI runs
`.ci/run`, which checks the tools, runs `make test` and prints signoff/pending.

The project needs these tools on the machine: the sign-off command `signoff`,
ngspice 45, Magic, Netgen and KLayout, the SKY130A kit under $PDK_ROOT, and
Python 3.11 with venv. Layouts are drawn in Python with laygo2 templates and
grids written for SKY130 in layout/sky130.py, and written to GDS with the
klayout module.

## Sign-off

`signoff run signoff/aqs.toml` signs off the library and
`signoff run signoff/pd2nw.toml` the reference cell. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason; the list also holds every cell,
bench, fault and specification row not built yet. signoff/aqs.limits.toml and
signoff/pd2nw.limits.toml are the locked specification and are never edited
here. Every simulation runs with gmin at 1e-16 S, set once in each
configuration, because leakage of picoamperes sets the held levels.

## Folders

The repository keeps one folder for each concern.

| Folder   | Content |
|----------|---------|
| cells/   | schematics (written by hand) and Verilog models |
| layout/  | laygo2 technology set-up, CDC building blocks, one generator per cell, LEF writer |
| lef/     | committed LEF, written by layout/lefout.py |
| bench/   | own ngspice benches, run by signoff as command benches |
| signoff/ | configurations, locked limits, pending list |
| tests/   | pytest tests; tests/cases (own inputs), tests/fixtures, tests/faults |
| doc/     | datasheet (datasheet.rst) and design review (design_review.rst) |
