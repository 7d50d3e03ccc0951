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
simulates, with gmin at 1e-17 S for the library cells and 1e-16 S for the
reference cell.

The specification names the kit's p+/n-well diode
sky130_fd_pr__diode_pd2nw_05v5 for D1 and D2. That junction is also the
emitter and base of the kit's vertical PNP into the substrate, and with the
PNP in place the pd2nw inverter rises in 1.24 us at ss (section 5). The
library's cells therefore use diode-connected transistors: D1 is a
pfet_01v8_hvt and D2 an nfet_01v8, each with its gate on the output. The pd2nw
inverter is kept as the reference cell aqs_pd2nw_inv_1 in its own
configuration, signoff/pd2nw.toml, and is not for use in blocks.

2. aqs_inv_1
============

2.1 Function and pins
---------------------

aqs_inv_1 is an inverter, Y = !A. Its pins are listed in the following table,
with the tracks of the LEF that run P builds and checks.

=======  =========  ======  =============================================
Pin      Direction  Layer   Use
=======  =========  ======  =============================================
A        input      met1    signal
Y        output     met1    signal
ACLKP    inout      met2    charging clock, vertical track x = 3.91 um
ACLKN    inout      met2    discharging clock, vertical track x = 5.29 um
VPWR     inout      met1    power rail
VGND     inout      met1    ground rail
VPB      inout      nwell   pfet body, tied by the row's tap cells
VNB      inout      pwell   nfet body, tied by the row's tap cells
=======  =========  ======  =============================================

The cell has the kit's frame: met1 rails, the row n-well from y = 1.305 um to
2.91 um across the whole width, and no tap, so it abuts kit cells and library
cells in rows of either orientation. The clock pins span y = 0.35 um to
2.37 um on met2, and A and Y lie on the met1 track at y = 1.19 um.

2.2 Devices
-----------

The devices are written in the schematic as the fingers that the layout draws
(w per finger, m fingers), because the kit's models of narrow fingers give
less transfer margin than single devices of the same total width. Their sizes
are the least at which the cell meets its bounds (section 3.5), and they are
listed in the following table.

=====  =============  ========================  ========================
Name   Device         Fingers x W / L (um)      Connection
=====  =============  ========================  ========================
XMP    pfet_01v8_hvt  1 x 0.935 / 0.15          pull-up, ACLKP to DP
XD1    pfet_01v8_hvt  3 x 0.935 / 0.15          D1, DP to Y, gate on Y
XD2    nfet_01v8      4 x 0.655 / 0.15          D2, Y to DN, gate on Y
XMN    nfet_01v8      1 x 0.42 / 0.35           pull-down, DN to ACLKN
XCPN   nfet_01v8      1 x 0.65 / 1.0            ACLKP to VGND
XCPP   pfet_01v8_hvt  1 x 0.93 / 1.44           ACLKP to VPWR
XCNN   nfet_01v8      1 x 0.65 / 1.44           ACLKN to VGND
XCNP   pfet_01v8_hvt  1 x 0.93 / 1.44           ACLKN to VPWR
=====  =============  ========================  ========================

Each clock carries a compensation capacitor built from an nfet to VGND and a
pfet to VPWR. The pfet holds 67% of the gate area on ACLKP and 59% on ACLKN,
around the 65% split that held the ring of design review C2 (G4 there). The
capacitors hold C_P / C_N within 0.733 to 1.00 in both input states.

2.3 Layout
----------

layout/aqs_inv_1.py describes the cell to the stage generator layout/stage.py:
one stage, whose pull-up is XMP and pull-down XMN, with D1 and D2, and the
capacitor pair of each clock. The generator reads the sizes and nets from the
schematic. It draws the pfets in the n-well row and the nfets below it on
half poly pitches (0.215 um), sharing a contact column wherever two devices
meet on one net and adding one step where the finger width changes. D1 lies
over D2 so that their drain columns line up and join Y in li1 through the gate
contact row at y = 1.19 um, where every gate contact sits. The floorplan along
x, in steps from the first contact column, is given in the following table.

===========  =========================================  ==================================
Steps        pfet row                                   nfet row
===========  =========================================  ==================================
0 to 4       XMP from step 2 (ACLKP, DP)                XMN (ACLKN at 0, DN at 3)
4 to 12      XD1 from the shared DP column, to step 10  XD2 after a joint step, to step 12
13 to 29     XCPP 13 to 21, XCNP 21 to 29               XCPN 15 to 21, XCNN 21 to 29
===========  =========================================  ==================================

The contacts of A (step 1), of the diodes (steps 5 and 9) and of the
capacitors (steps 17 and 23) lie on the gate contact row, with one npc band
along it from edge to edge, as the kit's cells draw it (design review, G1).
ACLKP runs on the met1 track at y = 2.21 um, DP at 1.87 um, DN at 0.85 um and
ACLKN at 0.51 um, each to its columns and the clocks on to their met2 pins.

2.4 Area
--------

The cell is 15 sites wide (6.90 um by 2.72 um, 18.77 um2), 5.0 times the
3.75 um2 of sky130_fd_sc_hd__inv_1 and 2.8 times smaller than the first
drawing of 42 sites (52.55 um2). The four logic devices span 3.10 um (6.7
sites) from the left edge, and the compensation capacitors with the
diffusion break before them the other 3.80 um. Figure aqs_inv_1.area_um2 of
run P.

3. Measured Figures of aqs_inv_1
================================

3.1 Transfer and stated swing
-----------------------------

The transfer bench sweeps the DC transfer curve f of one cell, settles a chain
of six and proposes, for its corner alone, the widest swing L, H with
f(L) >= H + 50 mV and f(H) <= L - 50 mV. The stated swing holds at both
corners at once, as shares of VDD: 0.368 and 0.528, unchanged from the first
drawing of the cell. The figures are given in the following table (run P).

==========================================  ================  ================
Figure                                      tt_025C_1v80      ss_025C_1v60
==========================================  ================  ================
f(0), f(VDD) (V)                            1.656, 0.036      1.413, 0.017
largest gain                                2.35              5.11
chain of six, low / high (share of VDD)     0.087 / 0.860     0.079 / 0.833
proposed L / H for this corner alone        0.308 / 0.621     0.334 / 0.571
its margin (mV)                             50.4              50.2
stated L / H (share of VDD)                 0.368 / 0.528     0.368 / 0.528
f(L), f(H) (share of VDD)                   0.575, 0.338      0.563, 0.328
stated margin (mV)                          54.6              56.7
static ACLKP current at L / at H (nA)       715 / 706         63.5 / 41.6
==========================================  ================  ================

At tt the margin is set by f(H), the low output with the input at H, and at
ss by f(L). Both input levels lie between the thresholds of the two pull
devices, so a cell draws a static current from ACLKP to ACLKN in DC mode.
This is the leakage of the Liberty.

3.2 Chain stepped between L and H
---------------------------------

The same bench drives two chains of six with a step between the stated L and
H and reads stage 1 and stage 6 at 90 ns, where the logic check judges an
output (0.9 of the 100 ns logic step), and at 100 ns (design review, R9). The
levels, as shares of VDD, are given in the following table (run P).

=====================  =========  ==========  =========  ==========
Output                 tt, 90 ns  tt, 100 ns  ss, 90 ns  ss, 100 ns
=====================  =========  ==========  =========  ==========
stage 1, heading low   0.338      0.338       0.328      0.328
stage 1, heading high  0.575      0.575       0.563      0.563
stage 6, heading high  0.707      0.708       0.626      0.629
stage 6, heading low   0.239      0.238       0.288      0.285
=====================  =========  ==========  =========  ==========

Every output lies beyond its level by at least 54.6 mV (figure step_slack_mv).
Stage 1 has reached its DC level, so the slack equals the DC margin.

3.3 Balance and delay
---------------------

The balance bench drives the cell from another aqs_inv_1, whose input steps
between the rails from rest, and loads it with the inputs of four. Each edge
starts from the DC operating point, and the delay is taken at the middle of
the stated swing, 0.448 of VDD. The same bench with 5 fF of wire on the
output, the load of a routed fan-out of four in the slice (design review,
Q1), sets the scale of the cell. The figures are given in the following table
(run P), with sky130_fd_sc_hd__inv_1 beside them: driven by another
sky130_fd_sc_hd__inv_1, loaded with the same capacitance as four aqs_inv_1
inputs (13.6 fF at tt, 12.3 fF at ss), delays at 50% of VDD (run T).

==============================  ================  ================
Figure                          tt_025C_1v80      ss_025C_1v60
==============================  ================  ================
threshold (V)                   0.806             0.717
rise delay (ps)                 1136              6701
fall delay (ps)                 1126              4636
mismatch                        0.86%             36.4%
with 5 fF of wire: rise (ps)    1400              8103
with 5 fF of wire: fall (ps)    1372              5526
ACLKP charge per rise (fC)      20.9              15.4
share of it reaching the load   0.579             0.562
inv_1 rise / fall delay (ps)    122 / 63          177 / 85
==============================  ================  ================

The balance row binds at tt only (at most 10%), the delay rows and the wired
rows at both corners (at most 10 ns). The ACLKP charge is taken from the
input edge until the output has made 90% of its step.

3.4 Clock load
--------------

The clock-load bench ramps ACLKP from VDD to 0 while ACLKN ramps from 0 to VDD
over 100 ns and takes each clock's capacitance as the charge it moves over
VDD, with no capacitor added by the bench. The half generator's free extremes
follow as 2 VDD C_P / (C_P + C_N) for ACLKN and VDD (C_P - C_N) / (C_P + C_N)
for ACLKP. The figures are given in the following table (run P).

=========================  ================  ================
Figure                     tt_025C_1v80      ss_025C_1v60
=========================  ================  ================
output high: C_P / C_N     14.69 / 15.07 fF  13.77 / 14.26 fF
output high: ratio         0.975             0.966
output low: C_P / C_N      13.08 / 17.29 fF  12.34 / 16.44 fF
output low: ratio          0.757             0.751
highest ACLKN peak         1.777 V           1.572 V
lowest ACLKP trough        -0.249 V          -0.228 V
=========================  ================  ================

With the data, C_P changes by 1.6 fF and C_N by 2.2 fF at tt: the pull-up's
gate and the DP node load ACLKP while the output is high, the pull-down's
gate and the DN node load ACLKN while it is low. The capacitors are sized so
that both ratios keep at least 0.018 from the edges of the band at both
corners (own rows clock_ratio_max_aqs_inv_1 and clock_ratio_min_aqs_inv_1).
These extremes hold for linear capacitors. With MOS capacitors and an ideal
inductor between the clocks they can reach further (design review, C1); the
adiabatic bench will measure them.

3.5 Least scale
---------------

The logic devices were swept on the schematic over whole fingers of 0.42 um
to the full row (0.935 um pfet, 0.655 um nfet), 144 points in all
(bench/scale_aqs_inv_1.toml): pull-ups of 0.42, 0.65 and 0.935 um, 2 to 4 D1
fingers, 3 to 6 D2 fingers, and pull-downs of 0.42 um at 0.30 to 0.50 um.
Each point ran the transfer bench, the balance bench and the balance bench
with 5 fF of wire at both corners (run S). The delays do not bind at this
scale: with the wire every point rose within 9.95 ns at ss on the schematic.
The stated margin needs three D1 fingers or more, and the balance a strong
pull-up against a long pull-down. Of the 144 points 17 meet every bound, 110
miss the balance and 83 the margin (some miss both). The six with the least
gate width, all with three D1 fingers, are given in the following table
(run S).

===  ===========  ===========  ===========  =============  =======  ==================
No.  XMP          XD2          XMN          Margin (mV)    Balance  Wire at ss (ns)
                                            tt / ss        at tt    rise / fall
===  ===========  ===========  ===========  =============  =======  ==================
70   1 x 0.65     4 x 0.655    0.42 / 0.40  55.8 / 62.2    9.2%     6.54 / 3.94
117  1 x 0.935    4 x 0.655    0.42 / 0.35  54.6 / 56.7    6.7%     5.82 / 3.67
118  1 x 0.935    4 x 0.655    0.42 / 0.40  53.2 / 63.3    5.8%     5.93 / 4.12
74   1 x 0.65     5 x 0.655    0.42 / 0.40  64.9 / 62.0    7.9%     6.45 / 4.02
121  1 x 0.935    5 x 0.655    0.42 / 0.35  63.6 / 56.5    5.4%     5.72 / 3.73
122  1 x 0.935    5 x 0.655    0.42 / 0.40  62.1 / 63.2    7.2%     5.81 / 4.19
===  ===========  ===========  ===========  =============  =======  ==================

A point is accepted only from its extracted cell (design review, Q4). The
cores around those six were drawn with the capacitors of the chosen cell,
and again with the ACLKN nfet capacitor one step shorter (1.22 um), and
extracted in a copy of the project (bench/scale_aqs_inv_1_extracted.toml,
run E). With the shorter capacitor every point's C_P / C_N reaches 1.01 to
1.04 with the output high, past the band. With the chosen capacitors the
points are given in the following table (run E).

=========  ===========  ===========  =====  =============  =======  ==================  =============
XMP        XD2          XMN          Sites  Margin (mV)    Balance  Wire at ss (ns)     C_P / C_N
                                            tt / ss        at tt    rise / fall         range
=========  ===========  ===========  =====  =============  =======  ==================  =============
1 x 0.65   4 x 0.655    0.42 / 0.35  16     57.2 / 55.4    18.7%    9.26 / 5.32         0.746-0.959
1 x 0.65   4 x 0.655    0.42 / 0.40  16     55.8 / 62.2    6.6%     9.29 / 5.90         0.737-0.955
1 x 0.65   5 x 0.655    0.42 / 0.35  17     66.2 / 55.2    18.8%    9.33 / 5.46         0.739-0.958
1 x 0.65   5 x 0.655    0.42 / 0.40  17     64.9 / 62.0    6.6%     9.36 / 6.07         0.730-0.954
1 x 0.935  4 x 0.655    0.42 / 0.35  15     54.6 / 56.7    0.86%    8.10 / 5.53         0.751-0.975
1 x 0.935  4 x 0.655    0.42 / 0.40  16     53.2 / 63.3    11.1%    8.11 / 6.10         0.742-0.971
1 x 0.935  5 x 0.655    0.42 / 0.35  16     63.6 / 56.5    0.74%    8.13 / 5.66         0.745-0.974
1 x 0.935  5 x 0.655    0.42 / 0.40  17     62.1 / 63.2    11.2%    8.15 / 6.27         0.736-0.970
=========  ===========  ===========  =====  =============  =======  ==================  =============

The drawn DN and Y nodes slow the fall, so a pull-down that balanced the
schematic at 0.42/0.40 with the widest pull-up misses the balance extracted,
and one at 0.35 with the 0.65 um pull-up misses it the other way (design
review, G5). The least schematic point, number 70, meets every bound
extracted at 16 sites, because its pull-down of 0.40 um takes one step more
than one of 0.35 um. The chosen point is the one with the fewest sites, then
the least gate width: the widest pull-up, four D2 fingers and the pull-down at
0.35 um, 15 sites. Five D2 fingers give 63.6 mV at tt instead of 54.6 mV, for
one site more. The point with 0.65 um, five D2 fingers and 0.40 um falls to
0.730 at ss, out of the band. The chosen cell's figures in this datasheet come
from run P, where signoff judges them on the extracted cell.

The width of the cell is set by its compensation (design review, G3). Against
the first drawing of the cell the figures are given in the following table:
42 sites from runs K and Q, 15 sites from run P.

=========================================  ======================  ======================
Figure                                     42 sites                15 sites
=========================================  ======================  ======================
width (sites), area (um2)                  42, 52.55               15, 18.77
area over sky130_fd_sc_hd__inv_1           14.0                    5.0
stated margin, tt / ss (mV)                61.5 / 61.5             54.6 / 56.7
rise / fall at tt (ps)                     1229 / 1264             1136 / 1126
rise / fall at ss (ps)                     7350 / 4756             6701 / 4636
with 5 fF of wire, tt (ps)                 1330 / 1367             1400 / 1372
with 5 fF of wire, ss (ps)                 7898 / 5107             8103 / 5526
C_P / C_N, output high, tt                 0.945                   0.975
C_P / C_N, output low, tt                  0.758                   0.757
C_P / C_N, output high / low, ss           0.942 / 0.757           0.966 / 0.751
input capacitance, tt / ss (fF)            9.32 / 8.21             3.41 / 3.07
static ACLKP current at L / H, tt (nA)     1551 / 1590             715 / 706
energy per rising / falling edge, tt (fJ)  40.8 / 6.3              14.1 / 1.8
energy per rising / falling edge, ss (fJ)  27.8 / 6.0              10.3 / 1.8
=========================================  ======================  ======================

The energy is the one that every supply delivers over one edge at four loads
and the first input slew, less the standing current (section 4.2). The static
current between L and H still outweighs it: 715 nA at 1.8 V is 129 fJ over one
100 ns logic step.

4. DC-Mode Liberty
==================

4.1 Conventions
---------------

The Liberty files lib/aqs_tt_025C_1v80.lib and lib/aqs_ss_025C_1v60.lib hold
aqs_inv_1 with ACLKP at VDD and ACLKN at 0 V. char/characterise.py runs one
ngspice process per cell and corner on the netlist that signoff extract writes,
with the kit's combined models and gmin at 1e-17 S, and loops over the points
of the tables. Each arc starts from the operating point with its input at L or
H, and the input edge is the rising output of aqs_inv_1 at the balance
reference point at tt, from L to H, given to signoff as [models] waveform (a
falling input is the same edge turned over). The thresholds are listed in the
following table.

===============================  =========  =====================================
Threshold                        Value (%)  Taken on
===============================  =========  =====================================
input_threshold_pct              50         the input's stated swing, L to H
output_threshold_pct             44.8       VDD, the middle of the stated swing
slew_lower_threshold_pct         40.0       the input's stated swing, or the
                                            output's own swing
slew_upper_threshold_pct         49.6       as the lower one
===============================  =========  =====================================

signoff's arcs check reads input thresholds on the stated swing and output
thresholds on VDD or on the output's own swing, from its operating point to
its level at the end of the run. Both delay thresholds therefore lie at
0.448 VDD. The output slews are taken on the output's own swing, which is
the definition closest to that of the input. A timing tool passes an output
slew on as the next input's slew, and the two definitions differ: the
output's own swing (0.24 of VDD at tt) is wider than the stated swing (0.16
of VDD).

Each table has three input slews and four loads (design review, R4). The loads
are one to eight aqs_inv_1 inputs. The slews run from the edge of an aqs_inv_1
with one load, on the stated swing (23 ps at tt, 106 to 166 ps at ss in run
P), to the output slew of one with eight loads, on its own swing (0.27 ns at
tt, 1.35 ns at ss in run P), each rounded out. The index is listed in the
following table.

===================  ===========================  ===========================
Index                tt_025C_1v80                 ss_025C_1v60
===================  ===========================  ===========================
input slew (ns)      0.02, 0.08, 0.3              0.1, 0.4, 1.4
load (fF)            3.4, 6.8, 13.6, 27.3         3.1, 6.1, 12.3, 24.6
===================  ===========================  ===========================

4.2 Figures
-----------

The figures of the Liberty are given in the following table (run P). The
delays are at the first input slew and four loads. The energy is the one that
every supply delivers over one rising and one falling output, less the
standing current, before the load's C VDD^2 is taken out. The Liberty's
internal power is that energy less C VDD^2 / 2 for each edge, which ACLKP
carries. sky130_fd_sc_hd__inv_1 at the same loads is beside it (run T).

=====================================  ================  ================
Figure                                 tt_025C_1v80      ss_025C_1v60
=====================================  ================  ================
input capacitance, A (fF)              3.41              3.07
rise / fall delay (ps)                 651 / 631         3770 / 1988
rise / fall slew, own swing (ps)       164 / 156         846 / 650
energy per rise and fall (fJ)          15.8              12.1
inv_1: energy per rise and fall (fJ)   48.1              34.6
leakage, A low / A high (nW)           1286 / 1271       102 / 67
inv_1: leakage, A low / A high (nW)    0.0002 / 0.0027   0.0001 / 0.0004
characterisation run time (s)          16.5              16.6
=====================================  ================  ================

ACLKP charges the load only from f(H) to f(L), so a cycle costs C VDD (f(L) -
f(H)) rather than C VDD^2. In DC mode the static current between the stated
levels outweighs it: 1.29 uW at tt is 129 fJ over one 100 ns logic step.
ACLKN sits at 0 V and delivers no energy, so its entries are zero. The Verilog
model cells/aqs_inv_1.v takes (A => Y) = (3.767, 1.987) ns, the slower
corner's delays at the first slew and the load of four inputs. At ss the cell
is slower than these delays, from rest and one logic step after a switch
(section 4.4, run AA).

4.3 Checks of the figures
-------------------------

tests/char/test_figures.py holds each kind of figure against a second
simulation or a hand calculation, each far tighter than a factor of 2. The
comparisons are listed in the following table (run P).

=====================================  ==========================================  =========
Figure                                 Compared with                               Bound
=====================================  ==========================================  =========
rise and fall delay                    the balance bench with its driver held so   10%
                                       that the input starts at L or H
rise and fall delay with the wire      the same bench with 5 fF of wire, against   10%
                                       the tables at four loads and the wire
balance mismatch                       the same bench                              10 points
leakage, each state                    VDD times the DC curve's static current     1%
output levels                          the DC curve, and stage 1 of the chain at   1%
                                       90 ns
energy growth with load                VDD (f(L) - f(H)) per farad on a rise, and  10%
                                       none on a fall
internal power                         drawn energy less C VDD^2 / 2               1%
=====================================  ==========================================  =========

The balance bench started from rest, whose driver steps between the rails,
gives delays 1.7 to 2.2 times those of the tables at both corners: the input
of the cell under test has rested near a rail, well beyond L or H, and its
output starts further from the middle. The Liberty follows the arcs check,
which starts at L and H (design review, R6). The case is kept as a strict
expected failure and listed as plan:miss:rested_delay.

4.4 Chains in a timing tool
---------------------------

OpenSTA read the Liberty of the 42-site cell and timed a chain of eight
aqs_inv_1, each loaded by the next, with the first input slew that ngspice
gave. ngspice ran the same chain from rest and with the measured edge 100 ns
after a first one, when every node has left its level at rest but not yet
reached it again. The totals are given in the following table (run M). The
balance bench from rest gives about the same ratio to the tables at both
scales (1.6 to 2.2 times at 42 sites, 1.7 to 2.2 at 15; section 4.3).

=======================  ==========  ============  ======  ===============  ======
Corner, chain input      OpenSTA     from rest     error   after one step   error
=======================  ==========  ============  ======  ===============  ======
tt, rising (ns)          4.447       6.721         -34%    4.963            -10%
tt, falling (ns)         4.442       6.734         -34%    4.964            -11%
ss, rising (ns)          21.55       34.64         -38%    22.58            -5%
ss, falling (ns)         20.75       34.49         -40%    22.41            -7%
=======================  ==========  ============  ======  ===============  ======

In that chain the nodes at rest sat near the rails (0.02 to 0.04 and 0.90 to
0.94 of VDD at tt); one step after a switch they sat at 0.23 and 0.72 of VDD,
still beyond the stated levels. With the tables of the 42-site cell a timing
tool was therefore optimistic, by about a tenth for logic that switches every
step and by more than a third for a path that has rested. At 15 sites the
tables fall short one step after a switch too, by more than the 5% that
signoff's arcs check allows a Liberty delay, and further from rest (run AA,
plan:miss:rested_delay). The first stage is the furthest off, because the
tables start at the stated levels.

5. Diode Comparison
===================

The two signed-off cells differ only in their diodes and sizing: aqs_inv_1
uses diode-connected transistors, aqs_pd2nw_inv_1 two pd2nw junctions in
n-well islands, each with its junction to the substrate added by its benches.
The reference cell is also measured with the kit's PNP
sky130_fd_pr__pnp_05v5_W0p68L0p68 in place of each junction (emitter at the
anode, base at the cathode, collector at VNB, scaled by the drawn area). Each
cell's delays are taken at the middle of its own stated swing. The figures
are given in the following table: aqs_inv_1 at 15 sites from run P, the
reference cell from run K.

===============================================  ==============  ===============  ===================
Figure                                           aqs_inv_1       aqs_pd2nw_inv_1  aqs_pd2nw_inv_1, PNP
===============================================  ==============  ===============  ===================
area (um2)                                       18.77           33.78            33.78
stated L / H (share of VDD)                      0.368 / 0.528   0.424 / 0.545    no levels
stated margin, tt / ss (mV)                      54.6 / 56.7     47.0 / 47.3      no levels
best margin of one corner, tt / ss (mV)          50.4 / 50.2     50.1 / 50.1      -0.37 / -0.74
rise / fall at tt (ps)                           1136 / 1126     1966 / 2860      154559 / 3720
rise / fall at ss (ps)                           6701 / 4636     15389 / 6356     1237230 / -11663
ACLKP charge per rising output at tt (fC)        20.9            48.1             14985
share of that charge reaching the load at tt     0.579           0.630            0.0015
static ACLKP current at L / at H, tt (nA)        715 / 706       1945 / 900       15288 / 15185
static ACLKP current at L / at H, ss (nA)        63.5 / 41.6     329 / 57.4       1567 / 1523
===============================================  ==============  ===============  ===================

With the PNP the transfer bench finds no pair of levels, so its static
currents are taken at the best pair it reports (0.405 of VDD at tt, 0.41 at
ss). The negative fall delay at ss is real: the driving cell rises so slowly
that the cell under test passes the middle of the swing before its input
does (design review, D5). Even without the PNP the reference cell rises in
15.4 ns at ss, past the 10 ns of the library's delay rows.

6. Reference Cell aqs_pd2nw_inv_1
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
so every bench of signoff/pd2nw.toml adds the junctions itself. Its stated
levels, 0.424 and 0.545 of VDD, serve its logic check; it has no Liberty. Its
rows fail as listed in signoff/pending: stated margin 47.0 mV, balance 37.0%,
ACLKN peak 3.00 V and ACLKP trough -0.49 V at tt (no compensation capacitor),
and every substrate row.
Two reference cells stacked across VGND put their islands 0.21 um apart,
which no single-height drawing avoids; its abutment items are listed as a
design limit.

7. Routed Block
===============

The slice block/aqs_slice.v holds 13 aqs_inv_1, eight in a chain and one
driving four, and the first level of the parity tree: an aqs_xor2_1 on p[0]
and p[1] and an aqs_xnor2_1 on p[2] and p[3]. Its six inputs enter through
sky130_fd_sc_hd__buf_1 and its seven outputs leave through
sky130_fd_sc_hd__inv_1. OpenROAD places it in ten
unithd rows of 184 sites, alternately N and FS, with 36
sky130_fd_sc_hd__tapvpwrvgnd_1 and kit fillers, and routes it with the
router's seed fixed. VPWR and VGND run on the kit's met1 rails, met4 straps
of 1.6 um at a pitch of 27.14 um and met5 straps of 1.6 um at a pitch of
13.6 um, whose ends at the die edge are the supply pins. The core keeps the
size it had for the 42-site aqs_inv_1, so the slice fills a fifth of it;
the cells of the next steps join it there.

ACLKP and ACLKN each have a block pin on met2 at the bottom edge, a met2
trunk of 1.0 um in a side margin, and a met3 strap of 0.34 um on a fixed
track of every row: 1.02 um above the row's lower edge for ACLKP and 1.70 um
for ACLKN. An M2M3_PR via joins the strap to each cell's met2 pin. By hand,
one strap across the core has 0.125 ohm/sq x 88.13 um / 0.34 um = 32.4 ohm.
The figures of the slice are given in the following table, from run Y.

===========================================  ==========================
Figure                                       Value
===========================================  ==========================
die (um)                                     99.36 x 38.08
core (um)                                    84.64 x 27.20
core area (um2)                              2302.21
cell area, cells and taps (um2)              444.18
utilisation (%)                              19.29
aqs_inv_1 in N rows / in FS rows             6 / 7
aqs_xor2_1, aqs_xnor2_1                      one each, both in N rows
greatest distance from a cell to a tap (um)  6.67
ACLKP wire length, met2 / met3 (um)          31.11 / 881.30
ACLKN wire length, met2 / met3 (um)          31.79 / 881.30
ACLKP / ACLKN vias (M2M3_PR)                 25 / 25
OpenROAD flow, 2 cores (s)                   130.9
===========================================  ==========================

signoff's routed check passes on the slice: 155 devices match in LVS,
and Magic and the kit's KLayout deck find no violation. The router leaves no
violation and check_antennas none, though the library's LEF has no antenna
areas yet (design review, B4). The flow took 4.0 s with aqs_inv_1 alone
(run P) and 130.9 s with the XOR2 cells; where the time goes was not
measured.
OpenSTA at tt on the committed Liberty, with parasitics from global routing,
gives 4.64 ns from input a to output y_chain through the chain of eight
(5.08 ns with the 42-site cell). The Liberty starts each arc at L or H, so
the chain from rest is slower than this (section 4.4). The XOR2 cells have no
Liberty yet, so OpenSTA does not time the paths through them (OpenROAD warns
that their LEF masters have no Liberty cell).

8. aqs_xor2_1 and aqs_xnor2_1
=============================

8.1 Function and pins
---------------------

aqs_xor2_1 gives X = A ^ B and aqs_xnor2_1 gives Y = !(A ^ B). Each is three
CDC stages. aqs_xor2_1 is a NAND2 (N = !(A B)), an OAI21 (Y = !((A + B) N))
and an inverter. aqs_xnor2_1 is a NOR2 (N = !(A + B)), an AOI21
(X = !(A B + N)) and an inverter. An arc passes the first stage only where
the other input lets the first stage switch, so the arcs pass two or three
stages. Their pins are listed in the following table, with the tracks of the
committed LEF.

=======  =========  ======  ==========================================
Pin      Direction  Layer   Use
=======  =========  ======  ==========================================
A, B     input      met1    signal
X (Y)    output     met1    signal of aqs_xor2_1 (aqs_xnor2_1)
ACLKP    inout      met2    charging clock, x = 14.03 um (13.57 um)
ACLKN    inout      met2    discharging clock, x = 16.79 um (16.33 um)
VPWR     inout      met1    power rail
VGND     inout      met1    ground rail
VPB      inout      nwell   pfet body, tied by the row's tap cells
VNB      inout      pwell   nfet body, tied by the row's tap cells
=======  =========  ======  ==========================================

Both cells have the frame of aqs_inv_1 (section 2.1). Their Verilog models
cells/aqs_xor2_1.v and cells/aqs_xnor2_1.v are functional and written by
hand; the Liberty and the models with delays come with the DC-mode
characterisation of the two cells.

8.2 Form study
--------------

Architecture 2.3 names three forms for each cell: plain (inverters on A and B,
one complex stage), balanced (an inverter pair on each input, an XOR and an
XNOR stage) and two-stage (NOR2 then AOI21 for XOR, NAND2 then OAI21 for
XNOR). Each form was swept on its schematic with whole fingers, the kit's
combined models and the project's benches, drawn where the stage generator
could draw it, and taken at its least scale: the point of fewest sites, then
least gate width, of its grid, at which every arc stays within 10 ns per stage
at ss with 5 fF of wire. That bound held at every point of every grid. The
figures are given in the following tables (run U), one for each cell. Margin
is the worst over the DC curves of every arc, which covers the four input
states, and balance is given per arc (A with B low, A with B high, B with A
low, B with A high). The worst arc at ss is the slowest arc with the wire,
with the stages it passes. The C_P spread is taken over the four input states
with the compensation of the form's starting sizes.

=============================  ===========  ==========================  ==============  =========  ===========
XOR2 form (point)              Margin tt /  Balance per arc at tt (%)   Worst arc at    Sites      C_P spread
                               ss (mV)                                  ss (ns)                    tt / ss (fF)
=============================  ===========  ==========================  ==============  =========  ===========
plain (D2 2)                   21.7 / 46.3  36.2 / 53.5 / 35.2 / 49.0   10.28 (2)       not drawn  2.33 / 2.06
balanced (D2 2)                71.1 / 69.7  29.8 / 21.6 / 28.9 / 22.2   14.18 (3)       not drawn  0.11 / 0.09
two-stage, least (point 0)     -7.6 / 20.4  2.4 / 57.4 / 1.3 / 49.2     9.81 (2)        31         3.40 / 2.95
two-stage, widest (point 5)    24.4 / 41.3  3.2 / 44.9 / 2.1 / 35.8     9.53 (2)        33         4.07 / 3.54
two-stage, review's point      67.0 / 61.6  32.4 / 89.0 / 32.2 / 83.3   11.40 (2)       not drawn  4.39 / 3.83
NAND2, OAI21, inverter         93.4 / 121   3.6 / 3.1 / 6.3 / 4.1       13.04 (3)       37         3.13 / 2.73
=============================  ===========  ==========================  ==============  =========  ===========

=============================  ===========  ==========================  ==============  =========  ===========
XNOR2 form (point)             Margin tt /  Balance per arc at tt (%)   Worst arc at    Sites      C_P spread
                               ss (mV)                                  ss (ns)                    tt / ss (fF)
=============================  ===========  ==========================  ==============  =========  ===========
plain (D2 2)                   43.5 / 56.9  46.3 / 40.7 / 44.5 / 37.7   10.45 (2)       not drawn  2.34 / 2.10
balanced (D2 2)                82.2 / 81.6  23.1 / 26.8 / 23.9 / 25.9   14.31 (3)       not drawn  0.11 / 0.09
two-stage, least (point 0)     42.9 / 61.4  44.9 / 2.5 / 51.8 / 5.0     10.57 (2)       28         2.20 / 1.91
two-stage, first chosen (7)    54.4 / 63.2  28.6 / 8.8 / 33.4 / 10.7    10.82 (2)       32         3.13 / 2.73
NOR2, AOI21, inverter          107.8 / 116  8.3 / 6.1 / 7.8 / 1.6       12.51 (3)       36         4.00 / 3.48
=============================  ===========  ==========================  ==============  =========  ===========

No two-stage or simpler form meets both the stated margin and 10% of balance.
The plain forms miss the margin at tt, and their worst arcs miss balance by 36
and 44 points. The balanced forms hold the margin and have the least clock-
load spread, but their worst arcs miss balance by 17 and 20 points. The
generator finds no free met2 row to join BN in the plain or the balanced
forms, so they have no drawn width. The two-stage XOR2 misses the margin at
the grid's sizes, with the other input high. At the design review's sizes
(finding X3 there) it holds the margin, but its arcs through the AOI21 alone
fall in 0.55 ns against 1.43 ns of rise at tt, and the generator cannot draw
its series nfets of two fingers. The two-stage XNOR2 holds the margin from
four D2 fingers, but its arcs through the OAI21 alone miss balance by 19 to 49
points over the grid. Extracted, its first chosen point gave 28.1% and 11.19
ns per stage at ss with the wire, and stepping up its diodes and nfets did not
bring either within bounds (run V, finding X7 there).

An inverter stage after the two-stage pair gives both bounds. Its gain adds
margin to the whole cell, and on every arc it drives the load alone, so the
balance of the cell is that of an inverter. Both cells are therefore drawn
in this form: the XOR2 from the NAND2 and OAI21, the XNOR2 from the NOR2 and
AOI21. The cost is a third stage on half of the arcs and the width of the
inverter, about 6 sites.

8.3 Devices
-----------

The devices of both cells are listed in the following table, as the
schematics write them (fingers x W / L in um). Every logic device is at
L = 0.15 um except the NOR2 nfets and the N nfet of the AOI21 in
aqs_xnor2_1, at 0.35 um: with those at 0.15 um the generator found no free
met2 row to join N (run U). Every pfet is a pfet_01v8_hvt and every nfet an
nfet_01v8.

======================  ========================  ========================
Stage, device           aqs_xor2_1                aqs_xnor2_1
======================  ========================  ========================
1, pull-up A and B      1 x 0.935 / 0.15, both    1 x 0.935 / 0.15, both
1, pull-down A and B    1 x 0.655 / 0.15, both    1 x 0.42 / 0.35, both
1, D1 / D2              3 x 0.935 / 4 x 0.655     2 x 0.935 / 3 x 0.655
2, pull-up A and B      1 x 0.935 / 0.15, each    1 x 0.935 / 0.15, each
2, pull-up N            1 x 0.65 / 0.15, one      1 x 0.935 / 0.15, two
2, pull-down A and B    1 x 0.42 / 0.15, each     1 x 0.42 / 0.15, each
2, pull-down N          1 x 0.42 / 0.15, two      1 x 0.42 / 0.35, one
2, D1 / D2              2 x 0.935 / 4 x 0.655     2 x 0.935 / 3 x 0.655
3, pull-up / pull-down  1 x 0.935 / 1 x 0.42      1 x 0.935 / 1 x 0.42
3, D1 / D2              2 x 0.935 / 4 x 0.655     2 x 0.935 / 4 x 0.655
XCPN, XCPP on ACLKP     0.65 / 2.1, 0.93 / 1.98   0.65 / 2.15, 0.93 / 1.98
XCNN, XCNP on ACLKN     0.65 / 2.65, 0.93 / 2.55  0.65 / 2.85, 0.93 / 2.55
======================  ========================  ========================

aqs_xnor2_1 has two N pfets (XP2N and XP2M) in its AOI21 pull-up and one N
nfet, and aqs_xor2_1 has one N pfet and two N nfets (XN2N and XN2M) in its
OAI21 pull-down. The sizes are the least of the extracted sweeps of run V at
which margin, balance, stage delay and clock load hold. In aqs_xor2_1 the
NAND2 then took nfets of 0.655 um and a third D1 finger, so that the
transfer bench's chain of six cells through three stages, its sixth cell
unloaded, settles within the logic step at ss with the balance kept (run Z,
design review X8). Loaded, it fails (section 8.6).

8.4 Layout and area
-------------------

layout/aqs_xor2_1.py and layout/aqs_xnor2_1.py describe each cell to the stage
generator as its three stages and the capacitor pair of each clock. The
generator places the stages from left to right, with the A and B contacts at
the left and the output at the inverter, and joins three nets of the first two
stages on met2, over the first 7.7 um, where the gate contact row is taken.
aqs_xor2_1 is 43 sites (19.78 um by 2.72 um, 53.80 um2) and aqs_xnor2_1 42
sites (19.32 um, 52.55 um2), 6.1 and 6.0 times the 8.76 um2 of
sky130_fd_sc_hd__xor2_1 and sky130_fd_sc_hd__xnor2_1. The compensation
capacitors take the last 6.86 um and 6.84 um of the two cells (their poly,
read from the GDS of run Y), about 15 sites each. The XOR2 capacitors were set
one site wider than the least that meets the band, to keep 0.003 of it on
either side instead of 0.001 (run V, bench/forms/aqs_xor2_1_capacitors.toml).
Figures aqs_xor2_1.area_um2 and aqs_xnor2_1.area_um2 of run Y.

8.5 XOR3 estimate
-----------------

XOR3 can be built without an inverter as two NOR2 and AOI21 pairs, M = A ^ B
and then X = M ^ C, four stages at the sizes of aqs_xnor2_1
(bench/forms/aqs_xor3_1_estimate.spice, with each capacitor twice as long as
in aqs_xnor2_1). The stage generator cannot route it, because no met2 row is
free to join the third stage's output K, and its devices and capacitors alone
span 67 sites before any routing (run Z). Two aqs_xnor2_1 side by side are 84
sites. XOR3 and XNOR3 are therefore past 56 sites in a single row, and wait
for the double-height frame of architecture 2.8.

8.6 Transfer and stated swing
-----------------------------

The transfer bench sweeps each input with the other held at L or H, one DC
curve per arc, and drives a chain of six cells of each arc between L and H:
the first input steps in 0.1 ns, the other inputs are held at L or H, and the
sixth cell is unloaded.
The margins of each arc on the extracted cells are given in the following
table (run Y), with the worst arc's margin and the chains' slack at the
90 ns read, both bound at 50 mV and 0 mV by the rows stated_margin_ and
step_levels_ of each cell.

==============================  =============  =============  =============  =============
Figure (mV)                     xor2 tt        xor2 ss        xnor2 tt       xnor2 ss
==============================  =============  =============  =============  =============
margin, A with B at L           104.8          133.7          107.8          115.6
margin, A with B at H           123.4          162.2          111.4          116.0
margin, B with A at L           104.8          133.7          111.4          116.0
margin, B with A at H           123.4          162.2          107.8          115.6
chains of six, sixth unloaded   104.8          13.0           107.8          63.9
==============================  =============  =============  =============  =============

The chains through the arcs of three stages at ss are the tightest figure of
both cells, and hold only as the bench runs them. With its sixth cell loaded
by a seventh, the aqs_xor2_1 chain through three stages fails at ss: its sixth
output has not reached H 90 ns after the step. A chain of six of either cell
through three stages started from rest, its other inputs driven by aqs_inv_1
and its sixth cell loaded by a seventh, does not settle within the logic step
at ss (run AA).

8.7 Balance and delay
---------------------

The balance bench drives each arc from aqs_inv_1, whose input steps between
the rails, and loads the output with four aqs_inv_1 inputs, for each state of
the other input. A second aqs_inv_1 holds the other input, its own input at
rest at a rail. The delay is taken at the middle of the stated swing. With the
other input held at exactly L or H instead, as the logic check holds it, some
arcs of both cells miss 10% of balance at tt by far (run AA). The figures per
arc are given in the following table (run Y), rise and fall in ns, with the
stages that the arc passes. The balance row binds the worst arc at tt (at most
10%), and the stage rows bind the slowest arc per stage passed, at most 10 ns,
with and without 5 fF of wire.

========================  ======  =============  ========  =============  ===============
Arc                       Stages  tt rise/fall   Balance   ss rise/fall   ss, 5 fF wire
========================  ======  =============  ========  =============  ===============
xor2, A with B at L       2       2.17 / 2.24    3.1%      15.67 / 16.52  17.47 / 18.25
xor2, A with B at H       3       3.05 / 2.78    9.3%      21.19 / 19.64  22.88 / 21.19
xor2, B with A at L       2       2.08 / 2.21    6.0%      14.89 / 15.99  16.58 / 17.71
xor2, B with A at H       3       3.09 / 2.81    9.4%      21.37 / 19.69  23.15 / 21.25
xnor2, A with B at L      3       3.27 / 3.07    6.3%      18.44 / 19.87  20.24 / 21.51
xnor2, A with B at H      2       2.06 / 2.25    8.9%      14.68 / 15.74  16.51 / 17.31
xnor2, B with A at L      3       3.25 / 3.05    6.4%      17.96 / 19.83  19.76 / 21.51
xnor2, B with A at H      2       2.06 / 2.15    3.9%      14.28 / 14.71  16.11 / 16.16
========================  ======  =============  ========  =============  ===============

The worst arcs give 9.44% (aqs_xor2_1) and 8.90% (aqs_xnor2_1) at tt. The
slowest arc per stage passed is 9.12 ns for aqs_xor2_1 and 8.65 ns for
aqs_xnor2_1 at ss with the wire, and 1.24 ns for both at tt. The XOR2
arcs that pass its NAND2 are the slower ones, and the XNOR2 arcs that pass
its NOR2.

8.8 Clock load
--------------

The clock-load bench of section 3.4 holds the cell's inputs at the rails in
each of the four input states, with its output on one aqs_inv_1 in DC mode.
The figures are given in the following table (run Y), in fF,
with the ratio that the rows clock_ratio_max_ and clock_ratio_min_ bind to
0.733 to 1.00.

======  =========================  =========================  ==========================  ==========================
State   xor2 tt: C_P / C_N, ratio  xor2 ss: C_P / C_N, ratio  xnor2 tt: C_P / C_N, ratio  xnor2 ss: C_P / C_N, ratio
======  =========================  =========================  ==========================  ==========================
A0 B0   30.57 / 30.67, 0.997       28.84 / 29.24, 0.986       31.17 / 31.39, 0.993        29.30 / 29.78, 0.984
A0 B1   29.58 / 32.48, 0.911       28.02 / 30.86, 0.908       29.56 / 33.14, 0.892        27.90 / 31.48, 0.886
A1 B0   28.14 / 33.42, 0.842       26.73 / 31.77, 0.841       28.44 / 33.97, 0.837        26.93 / 32.27, 0.834
A1 B1   26.06 / 35.26, 0.739       24.88 / 33.73, 0.737       25.78 / 34.67, 0.743        24.61 / 33.03, 0.745
spread  4.51 / 4.59                3.96 / 4.49                5.40 / 3.29                 4.70 / 3.25
======  =========================  =========================  ==========================  ==========================

C_P falls and C_N rises with each input taken high, so both inputs high
give the lowest ratio and both low the highest. The band holds with 0.004
to spare at its lower edge in both cells and 0.003 (xor2) and 0.007 (xnor2)
at its upper edge. ACLKN peaks at 1.797 V (xor2) and 1.794 V (xnor2) at
tt, and ACLKP falls to -0.270 V and -0.265 V, within the rows clock_peak_
and clock_trough_ (1.95 V and -0.3 V).

The same bench with the inputs at L and H, by the two-ramp method (design
review, W2), is run once for aqs_xor2_1 (clockload_levels_aqs_xor2_1). At
the stated levels the states differ far less: C_P lies from 25.53 to
26.77 fF at tt (a spread of 1.24 fF, against 4.51 fF at the rails) and the
ratio from 0.816 to 0.899.

9. Runs
=======

The figures above come from the runs in the following table. Runs C to N
were made on the 42-site drawing of aqs_inv_1, runs E to T on the 15-site one,
and runs U to AA for the XOR2 cells.

=====  ==========================================================================
Run    What was run
=====  ==========================================================================
C      .ci/run on a clean clone of commit 269dd89 with an empty HOME, before the
       stated swing and the resizing of aqs_inv_1 (design review, rows of
       sections 1 to 5).
K      .ci/run on a clean clone of commit 1a12bea with an empty HOME, on two
       cores (taskset -c 0,1): make test, then signoff run signoff/aqs.toml
       (SIGNOFF OPEN) and signoff run signoff/pd2nw.toml (SIGNOFF OPEN), 629 s;
       figures from the command logs under build/signoff/{aqs,pd2nw}/spec, report.json
       and the characteriser results in build/char. The same run on commit db4d57c gave the same
       spec values, balance figures and Liberty, in 579 s.
L      bench/kit_inv.py signoff/aqs.toml aqs_inv_1 at tt_025C_1v80 and
       ss_025C_1v60 on commit 1a12bea, with the header of each corner
       (tests/bench/test_kit_inv.py runs the same).
M      An ngspice chain of eight aqs_inv_1, driven by a ninth from an ideal
       100 ps ramp and loaded by a tenth, from rest and with the measured edge
       100 ns after a first one, against OpenSTA on the Liberty files of commit 1a12bea
       with the first stage's input slew from ngspice. The decks and scripts
       are in the run folder and not committed.
N      .ci/run on a clean clone of commit 3dbc657 with an empty HOME, on two
       cores (taskset -c 0,1), 478 s: make test with the block, then signoff
       run on both configurations (aqs SIGNOFF OPEN with only spec rows open,
       routed passing). Figures from build/block/report.txt, flow.log and
       build/signoff/aqs/report.json.
E      .venv/bin/python bench/scale.py signoff/aqs.toml aqs_inv_1 --points
       bench/scale_aqs_inv_1_extracted.toml --extracted --jobs 7 on commit
       c8317ce: sixteen points drawn, extracted and run through the transfer,
       balance, wired balance and clock-load benches at both corners; the
       table is scale.csv of the run, not committed.
P      .ci/run on a clean clone of commit c8317ce with an empty HOME, on two
       cores (taskset -c 0,1), 567 s: make test with the block, then
       signoff run on both configurations (aqs SIGNOFF OPEN with only spec
       rows of cells not built open). Figures from the command logs under
       build/signoff/aqs/spec, values.csv, report.json,
       the characteriser results in build/char, and build/block/report.txt and timing.rpt.
Q      The transfer, balance, wired balance and clock-load benches of commit
       c8317ce on the netlist that signoff extract gives for the 42-site
       aqs_inv_1 of commit f7b7a43, at both corners.
S      .venv/bin/python bench/scale.py signoff/aqs.toml aqs_inv_1 --points
       bench/scale_aqs_inv_1.toml --jobs 5 on commit 52eda67: 144 points on
       the schematic, each through the transfer, balance and wired balance
       benches at both corners, in 19 minutes; the table is scale.csv of the run,
       not committed.
T      bench/kit_inv.py signoff/aqs.toml aqs_inv_1 at tt_025C_1v80 and
       ss_025C_1v60 on commit c8317ce, with the header of each corner.
U      .venv/bin/python bench/scale.py signoff/aqs.toml CELL --points
       bench/forms/FORM.toml --schematic bench/forms/FORM.spice --layout
       bench/forms/FORM.py --drawn --clockload --stage-nets NETS, once for
       each XOR2 and XNOR2 form of bench/forms (the forms with an inverter
       stage drawn by the cells' own descriptions, layout/CELL.py, which
       --layout gives by default; the two-stage XOR2 also with
       the review's point, aqs_xor2_1_two_stage_resized.toml), with the benches
       and generator of commit de2ce99. Every point on
       the schematic through the transfer curves, balance, wired balance and
       clock-load benches at both corners; per-arc figures from each point's
       bench.log, the tables scale.csv, not committed.
V      The same sweep with --extracted on the grids
       aqs_xnor2_1_extracted_first.toml, aqs_xnor2_1_extracted.toml,
       aqs_xor2_1_extracted.toml and aqs_xnor2_1_inverted_extracted.toml,
       and on aqs_xor2_1_capacitors.toml with the sizes of run Z: each point
       drawn and extracted in a copy of the project.
Y      .ci/run on a clean clone of commit de2ce99 with an empty HOME, on two
       cores (taskset -c 0,1), 1749 s: make test with the block, then signoff
       run on both configurations (aqs SIGNOFF OPEN with only pending rows
       open, routed passing). Figures from the command logs under
       build/signoff/aqs/spec, report.json and build/block/report.txt and
       timing.rpt. The same benches in a signoff run on the working tree
       before that commit gave the same figures.
Z      Probes of the extracted cells, whose scripts and decks are not kept:
       eleven variants of aqs_xor2_1 (the NAND2 nfets, XP2N, the OAI21 nfets,
       XD11 and XD21), each drawn and extracted with bench/scale.py's draw
       step and run through the transfer bench with its chains at ss, the
       last five also through the balance bench at tt and the wired balance
       bench at ss; an operating point of aqs_xnor2_1 in four input states
       at tt, one of them loaded by aqs_inv_1; and the placement step of the
       stage generator, called alone on bench/forms/aqs_xor3_1_estimate.spice,
       for the span of its devices and capacitors before routing.
AA     Probes of the extracted cells of commit 8f68e69, whose scripts and
       decks are not kept: the transfer bench of aqs_xor2_1 at ss with each
       chain's sixth cell loaded by a seventh on the same pin; chains of six
       of both XOR2 cells from rest at ss, every input from aqs_inv_1 whose
       own input sits at a rail, the sixth cell loaded by a seventh, by one or
       by four aqs_inv_1; the transfer bench of every cell and the clock-load
       bench of both XOR2 cells at tt, 1.8 V, 100 C, and the clock-load bench
       at ff, 1.95 V, 25 C and 100 C; an operating point of every cell in each
       input state at tt, 100 C, its inputs from aqs_inv_1 at rest; the
       balance bench at tt with the other input held by a source at L or H;
       aqs_inv_1 driven by aqs_inv_1 and loaded by four, its driver's input
       stepped between the rails every 100 ns, at tt and ss.
=====  ==========================================================================
