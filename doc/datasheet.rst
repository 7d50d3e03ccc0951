..
   datasheet.rst       Datasheet of the AqsCMOS cells for SKY130

=========================
AqsCMOS Cells for SKY130
=========================

1. Design
=========

Each cell is one or more current direction control (CDC) stages after the
thesis Adiabatic Low Power CMOS (chapters 3 and 4). A rising output is charged
from ACLKP through the pfet_01v8_hvt pull-up and diode D1; a falling output is
discharged through diode D2 and the nfet_01v8 pull-down into ACLKN. In DC mode
ACLKP is held at VDD and ACLKN at 0 V, and the cell is a reduced-swing static
gate. All figures below are DC mode, on the extracted netlists that signoff
simulates, with gmin at 1e-16 S.

The specification names the kit's p+/n-well diode
sky130_fd_pr__diode_pd2nw_05v5 for D1 and D2. That junction is also the
emitter and base of the kit's vertical PNP into the substrate, and with the
PNP in place the pd2nw inverter rises in 1.19 us at ss (section 4). The
library's cells therefore use diode-connected transistors: D1 is a
pfet_01v8_hvt and D2 an nfet_01v8, each with its gate on the output. The pd2nw
inverter is kept as the reference cell aqs_pd2nw_inv_1 in its own
configuration, signoff/pd2nw.toml, and is not for use in blocks.

2. aqs_inv_1
============

2.1 Function and pins
---------------------

aqs_inv_1 is an inverter, Y = !A. Its pins are listed in the following table.

=======  =========  ======  =============================================
Pin      Direction  Layer   Use
=======  =========  ======  =============================================
A        input      met1    signal
Y        output     met1    signal
ACLKP    inout      met2    charging clock, vertical track x = 9.89 um
ACLKN    inout      met2    discharging clock, vertical track x = 14.95 um
VPWR     inout      met1    power rail
VGND     inout      met1    ground rail
VPB      inout      nwell   pfet body, tied by the row's tap cells
VNB      inout      pwell   nfet body, tied by the row's tap cells
=======  =========  ======  =============================================

The cell has the kit's frame: met1 rails, the row n-well from y = 1.305 um to
2.91 um across the whole width, and no tap, so it abuts kit cells and library
cells in rows of either orientation. The clock pins span y = 0.35 um to
2.37 um on met2.

2.2 Devices
-----------

The devices were sized on the schematic with the fingers that the layout
draws, and the schematic names them (m), because the kit's models of fingers
0.575 um to 0.935 um wide gave less transfer margin than single devices of
the same total width. The sizes are listed in the following table.

=====  =============  ========================  ========================
Name   Device         Fingers x W / L (um)      Connection
=====  =============  ========================  ========================
XMP    pfet_01v8_hvt  5 x 0.875 / 0.16          pull-up, ACLKP to DP
XD1    pfet_01v8_hvt  9 x 0.935 / 0.15          D1, DP to Y, gate on Y
XD2    nfet_01v8      11 x 0.635 / 0.15         D2, Y to DN, gate on Y
XMN    nfet_01v8      2 x 0.575 / 0.4           pull-down, DN to ACLKN
XCPN   nfet_01v8      1 x 0.65 / 4.3            ACLKP to VGND
XCPP   pfet_01v8_hvt  1 x 0.93 / 4.4            ACLKP to VPWR
XCNN   nfet_01v8      1 x 0.65 / 5.3            ACLKN to VGND
XCNP   pfet_01v8_hvt  1 x 0.93 / 5.6            ACLKN to VPWR
=====  =============  ========================  ========================

Each clock carries a compensation capacitor built from an nfet to VGND and a
pfet to VPWR, with the same split on both clocks (design review, section 5).
The capacitors hold C_P / C_N within 0.733 to 1.00 in both input states.

2.3 Area
--------

The cell is 45 sites wide (20.70 um by 2.72 um, 56.30 um2), 15.0 times the
3.75 um2 of sky130_fd_sc_hd__inv_1. The compensation capacitors take more
than half of each row. Figure aqs_inv_1.area_um2 of run C.

3. Measured Figures of aqs_inv_1
================================

3.1 Transfer and stated swing
-----------------------------

The transfer bench sweeps the DC transfer curve f of one cell, settles a chain
of six and proposes the widest swing L, H with f(L) >= H + 50 mV and
f(H) <= L - 50 mV. Its figures are given in the following table (run C).

=======================================  ================  ================
Figure                                   tt_025C_1v80      ss_025C_1v60
=======================================  ================  ================
f(0), f(VDD) (V)                         1.685, 0.043      1.442, 0.022
largest gain                             2.42              3.75
chain of six, low / high (share of VDD)  0.054 / 0.894     0.052 / 0.864
proposed L / H (share of VDD)            0.302 / 0.639     0.352 / 0.555
margin (mV)                              50.2              50.1
static ACLKP current at L / at H (nA)    141.5 / 127.1     99.2 / 80.6
=======================================  ================  ================

3.2 Chain stepped between L and H
---------------------------------

The same bench drives two chains of six with a step between its proposed L
and H and reads stage 1 and stage 6 after 10 ns and 50 ns (design review,
R9). The levels, as shares of VDD, are given in the following table (run C).

=====================  =========  =========  =========  =========
Output                 tt, 10 ns  tt, 50 ns  ss, 10 ns  ss, 50 ns
=====================  =========  =========  =========  =========
stage 1, heading low   0.287      0.274      0.346      0.322
stage 1, heading high  0.649      0.667      0.551      0.585
stage 6, heading high  0.646      0.701      0.231      0.606
stage 6, heading low   0.292      0.251      0.696      0.311
=====================  =========  =========  =========  =========

The proposed levels are L = 0.302 and H = 0.639 of VDD at tt, and L = 0.352
and H = 0.555 at ss.
At ss, stage 1 reaches 0.551 of VDD after 10 ns, short of H = 0.555, and
stage 6 has not switched yet; after 50 ns every output is beyond its level.

3.3 Balance and delay
---------------------

The balance bench drives the cell from another aqs_inv_1 and loads it with the
inputs of four. Each edge starts from the DC operating point, and the delay is
taken at the middle of the swing that the transfer curve of the same netlist
proposes. The figures are given in the following table (run C).

==============================  ================  ================
Figure                          tt_025C_1v80      ss_025C_1v60
==============================  ================  ================
threshold (V)                   0.847             0.726
rise delay (ps)                 1237.7            6905.7
fall delay (ps)                 1258.4            5089.7
mismatch                        1.66%             30.3%
ACLKP charge per rise (fC)      72.2              52.9
share of it reaching the load   0.610             0.588
==============================  ================  ================

The balance row binds at tt only (at most 10%) and the delay rows at both
corners (at most 10 ns). The ACLKP charge is taken from the input edge until
the output has made 90% of its step.

3.4 Clock load
--------------

The clock-load bench ramps ACLKP from VDD to 0 while ACLKN ramps from 0 to VDD
over 100 ns and takes each clock's capacitance as the charge it moves over
VDD, with no capacitor added by the bench. The half generator's free extremes
follow as 2 VDD C_P / (C_P + C_N) for ACLKN and VDD (C_P - C_N) / (C_P + C_N)
for ACLKP. The figures are given in the following table (run C).

=========================  ================  ================
Figure                     tt_025C_1v80      ss_025C_1v60
=========================  ================  ================
output high: C_P / C_N     50.26 / 51.48 fF  47.10 / 48.40 fF
output high: ratio         0.976             0.973
output low: C_P / C_N      43.46 / 57.54 fF  41.08 / 54.32 fF
output low: ratio          0.755             0.756
highest ACLKN peak         1.778 V           1.578 V
lowest ACLKP trough        -0.251 V          -0.222 V
=========================  ================  ================

These extremes hold for linear capacitors. With MOS capacitors and an ideal
inductor between the clocks they can reach further (design review, C1); the
adiabatic bench will measure them.

4. Diode Comparison
===================

The two signed-off cells differ only in their diodes and sizing: aqs_inv_1
uses diode-connected transistors, aqs_pd2nw_inv_1 two pd2nw junctions in
n-well islands, each with its junction to the substrate added by its benches.
The reference cell is also measured with the kit's PNP
sky130_fd_pr__pnp_05v5_W0p68L0p68 in place of each junction (emitter at the
anode, base at the cathode, collector at VNB, scaled by the drawn area). The
figures are given in the following table, all from run C.

===============================================  ==============  ===============  ===================
Figure                                           aqs_inv_1       aqs_pd2nw_inv_1  aqs_pd2nw_inv_1, PNP
===============================================  ==============  ===============  ===================
area (um2)                                       56.30           33.78            33.78
transfer margin, tt / ss (mV)                    50.2 / 50.1     50.1 / 50.1      -0.37 / -0.74
L / H at tt (share of VDD)                       0.302 / 0.639   0.409 / 0.568    no levels
L / H at ss (share of VDD)                       0.352 / 0.555   0.393 / 0.573    no levels
rise / fall at tt (ps)                           1238 / 1258     2012 / 2750      167019 / 3622
rise / fall at ss (ps)                           6906 / 5090     15292 / 6449     1193880 / -9231
ACLKP charge per rising output at tt (fC)        72.2            48.1             14985
share of that charge reaching the load at tt     0.610           0.630            0.0015
static ACLKP current at L / at H, tt (nA)        141.5 / 127.1   1436 / 503       15288 / 15185
static ACLKP current at L / at H, ss (nA)        99.2 / 80.6     128.7 / 28.3     1567 / 1523
===============================================  ==============  ===============  ===================

With the PNP the transfer bench finds no pair of levels, so its static
currents are taken at the best pair it reports (0.405 of VDD at tt, 0.41 at
ss). The negative fall delay at ss is real: the driving cell rises so slowly
that the cell under test passes the middle of the swing before its input
does (design review, D5). Even without the PNP the reference cell rises in
15.3 ns at ss, past the 10 ns of the library's delay rows.

5. Reference Cell aqs_pd2nw_inv_1
=================================

The reference cell keeps the layout of the first pd2nw inverter: 27 sites, two
pull-up fingers of 1 um in VPWR well segments at its ends with their own
n-taps, two pd2nw junctions of 2.0 um by 0.6 um in n-well islands between
y = 0.105 um and 1.26 um, and a pull-down of 0.42 um by 0.65 um. It is signed
off on signoff extract's netlist with rs_int = 0 on each pd2nw instance
(design review, P2).

Magic extracts each island only as area capacitance. bench/islands.py finds
the islands in the GDS (each 2.80 um by 1.155 um: 3.234 um2 and 7.91 um of
perimeter, on nets Y and DN) and adds a
sky130_fd_pr__model__parasitic__diode_ps2nw junction to VNB for each, about
4.8 fF at 0 V at tt. signoff refuses that netlist as the cell's extraction,
so every bench of signoff/pd2nw.toml adds the junctions itself. Its rows fail
as listed in signoff/pending: balance 31.0%, ACLKN peak 3.00 V and ACLKP
trough -0.49 V at tt (no compensation capacitor), and every substrate row.
Two reference cells stacked across VGND put their islands 0.21 um apart,
which no single-height drawing avoids; its abutment items are listed as a
design limit.

6. Runs
=======

The figures above come from the run in the following table.

=====  ==========================================================================
Run    What was run
=====  ==========================================================================
C      .ci/run on a clean clone of commit 269dd89 with an empty HOME: make test,
       then signoff run signoff/aqs.toml (SIGNOFF OPEN) and signoff run
       signoff/pd2nw.toml (SIGNOFF OPEN); figures from
       build/signoff/{aqs,pd2nw}/spec/*/*/command.log and report.json. The
       same run on commit 3f27be0 gave the same figures.
=====  ==========================================================================
