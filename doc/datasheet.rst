..
   datasheet.rst       Datasheet of the AqsCMOS cells for SKY130

=========================
AqsCMOS Cells for SKY130
=========================

1. Design
=========

Each cell is one or more current direction control (CDC) stages after the
thesis Adiabatic Low Power CMOS (chapters 3 and 4). A rising output is charged
from ACLKP through the pfet_01v8_hvt pull-up and the p+/n-well diode D1; a
falling output is discharged through diode D2 and the nfet_01v8 pull-down into
ACLKN. The diodes are sky130_fd_pr__diode_pd2nw_05v5, each in an n-well island
at its cathode potential. In DC mode ACLKP is held at VDD and ACLKN at 0 V, and
the cell is a reduced-swing static gate. All figures below are DC mode.

2. aqs_inv_1
============

2.1 Function and pins
---------------------

aqs_inv_1 is an inverter, Y = !A. Its pins are listed in the following table.

=======  =========  ======  =============================================
Pin      Direction  Layer   Use
=======  =========  ======  =============================================
A        input      met1    signal, y = 1.12 to 1.26 um, across the cell
Y        output     met1    signal, y = 0.78 to 0.92 um
ACLKP    inout      met2    charging clock, vertical track x = 6.21 um
ACLKN    inout      met2    discharging clock, vertical track x = 2.99 um
VPWR     inout      met1    power rail, also the pull-up body and n-well
VGND     inout      met1    ground rail, no device in the cell uses it
VNB      inout      pwell   substrate, tied by the row's tap cells
=======  =========  ======  =============================================

The end segments' n-taps tie the row's n-well to VPWR inside every cell, so the
cell has no VPB pin, as the kit's tap cell has none. A block that biases the
n-well apart from VPWR cannot use these cells. Library cells are placed only in
rows of orientation N (orientations N and FN); the FS rows hold kit cells, taps
and fill (design review, R2).

2.2 Devices
-----------

The devices were sized on the schematic with the transfer and balance benches
at both corners, and the pull-down length was then set on the extracted netlist
(design review, R5). The sizes are listed in the following table.

=====  ======================  ========================  ==========================
Name   Device                  Size                      Place
=====  ======================  ========================  ==========================
XMP0   pfet_01v8_hvt           W 1.0 um, L 0.15 um       left VPWR segment
XMP1   pfet_01v8_hvt           W 1.0 um, L 0.15 um       right VPWR segment
XD1    diode_pd2nw_05v5        2.0 x 0.6 um (1.2 um2)    island at Y
XD2    diode_pd2nw_05v5        2.0 x 0.6 um (1.2 um2)    island at DN
XMN    nfet_01v8               W 0.42 um, L 0.65 um      above the islands
=====  ======================  ========================  ==========================

Larger diodes gave more gain and swing; the pull-down is long because the
extracted cell's rise is slower than its fall at the reference point.

2.3 Area
--------

The cell is 27 sites wide (12.42 um by 2.72 um, 33.78 um2), 9.0 times the
3.75 um2 of sky130_fd_sc_hd__inv_1. The width is set by well spacing: two VPWR
segments of 1.445 um, two islands of 2.8 um and three gaps of 1.27 um
(nwell.2a). Figure aqs_inv_1.area_um2 of signoff run (run A, section 4).

3. Measured Figures
===================

3.1 Transfer and stated swing
-----------------------------

The transfer bench sweeps the DC transfer curve f of one cell, settles a chain
of six and proposes the widest swing L, H with f(L) >= H + 50 mV and
f(H) <= L - 50 mV. Its figures on the extracted netlist are given in the
following table (run A).

=================================  ================  ================
Figure                             tt_025C_1v80      ss_025C_1v60
=================================  ================  ================
f(0), f(VDD) (V)                   1.575, 0.249      1.382, 0.242
largest gain                       3.42              9.70
chain of six, low / high (V)       0.512 / 1.244     0.316 / 1.217
proposed L / H (share of VDD)      0.409 / 0.568     0.393 / 0.573
margin (mV)                        50.1              50.1
=================================  ================  ================

A pair that holds at both corners at once, taken from the two curves of run B,
is L = 0.4245 and H = 0.5445 of VDD with a margin of 47.1 mV, short of 50 mV.
This is listed (plan:stated_swing_margin) and taken up with the
characterisation, which locks the levels.

3.2 Balance
-----------

The balance bench drives the cell from another aqs_inv_1 and loads it with the
inputs of four; each edge starts from the DC operating point. The delay is
taken at 50% of VDD. The figures are given in the following table (run A).

===============  ==============
Figure           tt_025C_1v80
===============  ==============
rise delay       1834.9 ps
fall delay       1765.2 ps
mismatch         3.87% (at most 10%)
===============  ==============

On the schematic, before extraction, the same sizes with L = 0.55 um gave 711
and 657 ps; the long A wire and its coupling to DP slow both edges after
extraction.

3.3 With the substrate PNP
--------------------------

The same transfer bench with the kit's vertical PNP
sky130_fd_pr__pnp_05v5_W0p68L0p68 in place of each pd2nw junction (emitter at
the anode, base at the cathode, collector at VNB, scaled by the drawn area) has
no DC logic levels. Its figures are given in the following table (run A).

=================================  ================  ================
Figure                             tt_025C_1v80      ss_025C_1v60
=================================  ================  ================
f(0), f(VDD) (V)                   1.313, 0.204      1.122, 0.186
chain of six, low / high (V)       0.716 / 0.768     0.634 / 0.703
best margin (mV)                   -0.37             -0.74
junctions replaced                 2                 2
=================================  ================  ================

3.4 Clock load
--------------

The clock-load bench ramps ACLKP from VDD to 0 while ACLKN ramps from 0 to VDD
and takes each clock's capacitance as the charge it moves over VDD. The half
generator's free extremes follow as 2 VDD C_P / (C_P + C_N) for ACLKN and
VDD (C_P - C_N) / (C_P + C_N) for ACLKP. The figures, with no compensation
capacitor, are given in the following table (run A).

=========================  ================  ================
Figure                     tt_025C_1v80      ss_025C_1v60
=========================  ================  ================
output high: C_P / C_N     7.73 / 1.56 fF    7.34 / 1.57 fF
output low: C_P / C_N      4.05 / 4.50 fF    4.12 / 4.39 fF
highest ACLKN peak         3.00 V            2.64 V
lowest ACLKP trough        -0.095 V          -0.052 V
=========================  ================  ================

4. Runs
=======

The figures above come from the runs in the following table.

=====  ==========================================================================
Run    What was run
=====  ==========================================================================
A      signoff run signoff/aqs.toml on the tree of commit e31b694 (verdict SIGNOFF
       OPEN), build/signoff/aqs/spec/*/command.log
B      signoff sim signoff/aqs.toml transfer_aqs_inv_1 on the same netlist, and
       a search over L and H on its two saved curves for the largest margin
       that holds at both corners
=====  ==========================================================================
