..
   design_review.rst   Findings against the architecture and how each is covered

=============
Design Review
=============

1. Findings of the Architecture Review
======================================

The findings below come with the architecture, from its first review and its
planning runs. Each keeps its failing case, its severity, the fix taken (or the
reason there is none) and the test or run that covers it here. Figures of this
project come from the runs of the datasheet (section 9 there), named by letter.
A row whose test belongs to a later issue names that issue.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Each pd2nw junction is the emitter and base of the kit's vertical PNP
       (sky130_fd_pr__pnp_05v5_W0p68L0p68). With the input at 0 V and the
       output at 0.9 V, 15.6 uA left ACLKP and 1.5 uA reached the output.
     - high
     - Superseded by T1: the library's cells use diode-connected
       transistors. The pd2nw reference cell is measured with the PNP in
       place of each junction.
     - substrate_aqs_pd2nw_inv_1 and transfer_pnp_aqs_pd2nw_inv_1 in run C
       (datasheet, section 4).
   * - R2
     - Under a continuous row n-well an island has no room, and two pd2nw
       cells stacked across VGND put their islands 0.21 um apart (nwell.2a
       needs 1.27 um).
     - high
     - Library cells have no islands and use the kit's frame. The reference
       cell keeps its islands; its abutment items are listed as a design
       limit of single-height islands (S2).
     - signoff abutment of aqs_inv_1 passes in every pair and flip (run C);
       the reference cell's items stand in signoff/pending.
   * - R3
     - The stated swing of 0.4 and 0.6 of VDD cannot be reached; at -40 C the
       inverter's gain falls below one.
     - high
     - The swing is derived from DC transfer curves with 50 mV margin at
       both signed corners; cold operation is a listed miss
       (plan:miss:below_25C).
     - transfer_aqs_inv_1 and the row transfer_margin_aqs_inv_1; the levels
       go into the logic check with the DC-mode characterisation issue.
   * - R4
     - Kit-sized 7 by 7 tables cost about 98 core-minutes.
     - medium
     - At most 12 points a table.
     - Test of the point count with the characteriser (DC-mode
       characterisation issue).
   * - R5
     - With W_p = 2 W_n the rise delay was four times the fall delay.
     - medium
     - Sized on the schematic first, then checked after extraction.
     - balance_aqs_inv_1 in run C.
   * - R6
     - An arc started from a set initial condition is about 7 ps faster than
       one started from the operating point.
     - medium
     - The balance bench starts each edge from the DC operating point of its
       input state and sets no initial condition.
     - tests/bench/test_balance.py (no .ic or uic in the deck); the
       characteriser's arcs come with the DC-mode characterisation issue.
   * - R7
     - The half generator's free clock extremes reach 2.4 V at C_P = 2 C_N.
     - medium
     - Clock voltages are bounded from -0.3 V to 1.95 V, and every cell
       carries compensation capacitors (S3).
     - clockload_aqs_inv_1 with the locked rows clock_peak_aqs_inv_1 and
       clock_trough_aqs_inv_1; the adiabatic bench comes in step 6.
   * - P1
     - With the diodes on the clock side a chain of five inverters stalled.
     - high
     - Transistors on the clock side, diodes on the output side.
     - Chain levels of transfer_aqs_inv_1.
   * - P2
     - The kit's pd2nw_05v5 sets rs_int = 600 pOhm. The junction current is
       then resolved only in steps of about 30 nA, the operating point of the
       pd2nw cell fails, and a transient stalls at 1.5 ns.
     - high
     - No solver setting cures it (tests/cases/p2/README.md). The reference
       cell is signed off on signoff extract's netlist with rs_int=0 added to
       each pd2nw instance (bench/zero_rs_int.py), with the reason in
       signoff/pd2nw.toml. Library cells have no pd2nw.
     - tests/p2: the stalling decks, bounded by a count of time points, and
       the comparison of the default and rs_int = 0.
   * - P3
     - With the PNP in place a chain of five pd2nw inverters lost its levels
       and drew 1140 fC per period from ACLKP, against 25 fC without it.
     - high
     - The diode comparison was redone (T1) and the library moved to
       transistor diodes.
     - substrate_aqs_pd2nw_inv_1 in run C; datasheet, section 4.

2. Findings of the Second Round
===============================

The pd2nw inverter was run against three cases (S1 to S3), two studies then
measured it and the choice of diode (T1, V1, V2, P1'), and the revised plan was
reviewed once more (R8 to R12). A study of the adiabatic mode followed (A1).
Each finding is listed below with how this project covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - With the kit PNP in place of each pd2nw junction a chain of six pd2nw
       inverters settled at 0.427 of VDD high at tt, while every binding row
       used the two-terminal diode.
     - high
     - Superseded by T1. The reference cell keeps binding substrate rows
       (delay and output share) in its own locked limits; they fail and are
       listed with their values.
     - substrate_aqs_pd2nw_inv_1 at both corners, run C.
   * - S2
     - Two single-height pd2nw cells stacked across VGND put their islands
       0.21 um apart, and no single-height drawing avoids it.
     - high
     - Library cells have no islands and use the kit's frame. The reference
       cell's abutment items are listed as a design limit, not as a fault of
       signoff. A double-height reference cell is drawn only if the
       specification keeps pd2nw (plan:cell:double_height).
     - signoff abutment of aqs_inv_1 in every pair and flip, run C.
   * - S3
     - The pd2nw inverter had C_P / C_N of 4.95 with its output high and 0.90
       with it low, so ACLKN would peak at 3.0 V at tt.
     - high
     - Every library cell carries a compensation capacitor from each clock to
       VGND (an nfet_01v8 with its gate on the clock), sized so that C_P / C_N
       stays within 0.733 to 1.00 in both input states. The reference cell
       has none and its clock rows are listed.
     - clockload_aqs_inv_1 in both input states at both corners, run C.
   * - T1
     - No gate with a pd2nw switched within 10 ns at ss with the PNP in place;
       diode-connected transistors switched in 2.2 ns at tt and 17 ns at ss
       before sizing.
     - high
     - aqs_inv_1 uses a pfet_01v8_hvt for D1 and an nfet_01v8 for D2. The
       pd2nw inverter is the reference cell aqs_pd2nw_inv_1 in
       signoff/pd2nw.toml, and the departure from the specification is the
       row plan:spec_diode.
     - datasheet comparison of the two signed-off cells (section 4), locked
       delay rows of aqs_inv_1, run C.
   * - V1
     - Magic extracts a pd2nw island only as area capacitance, while the kit's
       n-well junction model gives about 4.8 fF per island.
     - high
     - bench/islands.py finds each island in the GDS and adds a
       sky130_fd_pr__model__parasitic__diode_ps2nw junction to VNB with the
       drawn area and perimeter. signoff refuses such a netlist as the
       extraction (D4), so the reference cell's benches add the junctions.
     - tests/islands/test_junction.py (capacitance against a hand
       calculation at tt and ss); every bench of signoff/pd2nw.toml.
   * - V2
     - ngspice's default gmin of 1e-12 S moved the pd2nw inverter's f(VDD) by
       a third.
     - medium
     - gmin is set once in each configuration, at 1e-17 S for the library and 1e-16 S for the reference cell (D3).
     - tests/gmin/test_gmin.py runs every bench of both configurations at
       the configuration's gmin and one decade lower.
   * - P1'
     - The diode-first chain of P1 switches, only slowly.
     - low
     - The conclusion stands: transistors first.
     - T1 study; the order of aqs_inv_1's schematic.
   * - R8
     - An XOR3 with three-high stacks fell 68 to 84 mV short of the
       inverter's swing at ss.
     - high
     - Networks at most two transistors high; the levels are locked only
       after XOR3, XNOR3 and eq2 are measured.
     - transfer bench of each cell, with the issues that add them.
   * - R9
     - At ss an inverter output reached only 0.839 V of a 1.038 V DC level
       after 10 ns.
     - high
     - The transfer bench also steps a chain of six between its proposed L
       and H and prints stage 1 and stage 6 after 10 ns and 50 ns.
     - transfer_aqs_inv_1 at both corners, run C; the logic check's step
       comes with the DC-mode characterisation issue.
   * - R10
     - A delay taken at 50% of VDD, or with a straight-ramp input, is wrong
       by nanoseconds.
     - high
     - The balance bench drives the cell from an aqs_inv_1 and takes its
       delays at the middle of the swing that the transfer curve proposes,
       from the same run.
     - balance_aqs_inv_1, run C; tests/bench/test_balance.py compares the
       bench's delays with ngspice measures at the same threshold.
   * - R11
     - A chain at 9.9 ns per stage lost its data at ss under sinusoidal
       clocks.
     - medium
     - The adiabatic bench runs the block's deepest path at both corners.
     - adiabatic bench (step 6).
   * - R12
     - At 1.95 V the clock band narrows to C_P / C_N of 0.733 to 1.00.
     - medium
     - aqs_inv_1 is sized for that band.
     - clockload_aqs_inv_1, run C; the fast corner comes with step 10.
   * - A1
     - With real clamps the half generator drove the clocks to -1.32 V and
       3.05 V.
     - high
     - The band is necessary, not sufficient; the generator's design must
       hold the clock limits.
     - adiabatic bench (step 6).

3. Review of the pd2nw Inverter's Proposed Changes
==================================================

The changes proposed for the first pd2nw inverter, now aqs_pd2nw_inv_1, were
worked through by one reviewer on a mock-up of the floorplan and on short
ngspice runs. The rows are kept as they were found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - The proposed sizing box could not meet balance: two pfets of 1.0 um and
       an nfet of 0.42 um gave 77% at tt.
     - high
     - The nfet length joined the sizing parameters (0.65 um).
     - balance_aqs_pd2nw_inv_1.
   * - F2
     - C_P and C_N depend on the input state, so a row on one state misses
       the other extreme.
     - high
     - The clock-load bench measures both data states; two rows bound the
       worst peak and the worst trough.
     - clockload_aqs_pd2nw_inv_1 and clockload_aqs_inv_1.
   * - F3
     - Two pd2nw cells stacked across VPWR (one in an FS row) also fail
       abutment.
     - medium
     - Part of S2, a design limit of the reference cell.
     - signoff abutment (listed); tests/abutment.
   * - F4
     - signoff names abutment items per rule over the whole array, so a
       listed item would also hide a real fault against a kit cell.
     - medium
     - tests/abutment checks the reference cell in the N-row placements
       that it allows. Library cells pass abutment whole.
     - tests/abutment.
   * - F5
     - The island n-tap's nsdm started 0.105 um above the nsdm of a kit row
       below (nsdm.1).
     - medium
     - Implant bands along the rails, as in the kit's cells.
     - signoff abutment against kit cells.
   * - F6
     - li1 of the pull-up near the VPWR edge came within 0.14 um of the li1
       rail of the row above.
     - low
     - At most two contacts a source or drain column.
     - signoff abutment and drc.
   * - F7
     - The width range did not fit the diode range.
     - medium
     - The width follows the sizing: 27 sites with 2.0 um diodes.
     - tests/layout/test_aqs_pd2nw_inv_1_lef.py.
   * - F8
     - With the default rs_int the diode current is resolved only in steps of
       about 30 nA, so a 0.1% comparison depends on the voltages chosen.
     - medium
     - The junction current agrees within 0.1%; the terminal current and some
       transient samples do not, for that numerical reason, and stay as
       listed misses.
     - tests/p2/test_rs_int_equivalence.py.
   * - F9
     - A PNP substitution that silently changed nothing would pass.
     - medium
     - The substitution fails on a netlist with no pd2nw instance, and the
       PNP transfer bench prints the number replaced.
     - tests/bench/test_benchlib.py; transfer_pnp_aqs_pd2nw_inv_1.
   * - F10
     - Each pd2nw cell ties the row's n-well to VPWR.
     - low
     - No fix in the reference cell. Library cells have no tap and a VPB
       pin.
     - signoff lvs of aqs_inv_1 (8 ports).
   * - F11
     - psdm drawn from the cell edge would overlap the n-tap's nsdm.
     - low
     - psdm of the segment starts at x = 0.45 um.
     - signoff drc.

4. Findings of This Project
===========================

The findings below were made while building the cells. Each is listed with its
failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - With the end segments' n-taps tied to VPWR, a VPB port on the well of
       the pd2nw cell is shorted to VPWR.
     - medium
     - The reference cell keeps its taps and has no VPB pin. aqs_inv_1 has
       no tap and a VPB pin labelled on the n-well.
     - signoff lvs of both configurations.
   * - D2
     - After extraction the stated swing of the pd2nw cell that holds at
       both corners at once reached 47.1 mV, not 50 mV.
     - medium
     - The reference cell is not resized. Its stated levels (0.424 and
       0.545 of VDD) reach 47.0 mV at tt and 47.3 mV at ss, and the row is
       listed.
     - stated_margin_aqs_pd2nw_inv_1 in signoff/pd2nw.toml.
   * - D3
     - At gmin 1e-15 S the chain low level of aqs_inv_1 moved by 5% and
       f(VDD) by 2% when gmin fell one more decade (transfer bench at tt on
       the first extracted layout of aqs_inv_1, before its final sizing).
       With three pull-up fingers it still moved by 1.1% from 1e-16 S to
       1e-17 S.
     - medium
     - gmin is 1e-17 S for the library and 1e-16 S for the reference cell,
       where one more decade moves every bench figure by less than 1%.
     - tests/gmin/test_gmin.py.
   * - D4
     - signoff refuses the reference cell's netlist with its island
       junctions as `extracted`: "model__parasitic__diode_ps2nw: 2 in the
       layout, 0 in the schematic".
     - medium
     - `extracted` stays on the rs_int = 0 netlist, and each bench of the
       reference cell adds the junctions (--islands); listed with a 'tool:'
       reason.
     - tests/islands; every bench of signoff/pd2nw.toml.
   * - D5
     - With the PNP in place at ss the driving pd2nw inverter rises so
       slowly that the cell under test falls through the middle of the
       swing before its input rises through it: a negative fall delay.
     - low
     - The bench prints the delay as measured, no mismatch, and
       delays_positive = 0, and the own row
       substrate_delays_positive_aqs_pd2nw_inv_1 fails and is listed. In
       run C signoff passed the locked row's lone maximum with -9231 ps;
       since the delays are taken at the middle of the stated swing the
       figure is -11663 ps, which signoff fails by its sign, so the locked
       row is listed with its value.
     - substrate_aqs_pd2nw_inv_1 at ss; tests/bench/test_balance.py
       (a negative delay in either edge).

5. Review of the Compensation Capacitors
========================================

An nfet capacitor gives 6.3 fF/um2 over a full clock ramp at tt, but an nfet
finger is at most 0.655 um tall in the kit's frame, so nfet capacitors alone
would make aqs_inv_1 28 to 40 um wide, past the 15 um that a tapless cell's
diffusion may lie from the row's taps. A pfet_01v8_hvt with its source, drain
and body on VPWR gives 4.5 fF/um2 in the n-well row; with its source and drain
on VGND it gives only 1.6 fF/um2, because its channel never inverts. The
proposed change was therefore that each clock's compensation capacitor is an
nfet_01v8 to VGND and a pfet_01v8_hvt to VPWR in parallel, in place of
architecture 2.6's capacitor to VGND. One reviewer, who had only the issue,
the architecture and the proposal, worked it through on small ngspice decks
with the sizes of the schematic study and an ideal 100 uH inductor between
the clocks (the ring). The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - The ramp ratio does not bound the free clock extremes of MOS
       capacitors: a design with half its area in nfets and half in pfets,
       inside the band, gave an ACLKP trough of -0.350 V in the ring at tt
       (the formula gives -0.271 V); nfet capacitors alone gave -0.596 V.
     - high
     - No fix in this issue. The band of the locked rows is necessary, not
       sufficient (as finding A1 says), and the adiabatic bench takes the
       ring at both corners and at 1.95 V.
     - plan:bench:adiabatic; plan:miss:clock_ring.
   * - C2
     - The split between nfet and pfet was not fixed: nfet only on ACLKP and
       pfet only on ACLKN, inside the band, drove ACLKP to -0.931 V and ACLKN
       to 2.013 V in the ring at tt; the reverse shrank the swing to
       0.150 V to 1.326 V.
     - high
     - Both clocks carry the same split, about 60% of the area in the pfet
       (59% on ACLKP, 60% on ACLKN), near the one split of the review that held
       the ring at 1.95 V (65%). The ring itself is measured with the
       adiabatic bench.
       At 15 sites the split is 67% on ACLKP and 59% on ACLKN (G4).
     - cells/aqs_inv_1.spice; clockload_aqs_inv_1, run C.
   * - C3
     - The gate oxide of a pfet capacitor on ACLKP sees VPWR less the ACLKP
       trough: 2.04 V at tt with the 65% split, against at most 1.95 V for
       capacitors to VGND.
     - medium
     - Listed. The adiabatic bench bounds the trough, and the oxide rating
       above 1.95 V is an open question for the specification.
     - plan:miss:capacitor_oxide.
   * - C4
     - A 100 mV dip on VPWR moved the ACLKP trough by about 70 mV.
     - medium
     - Listed for the adiabatic bench, which keeps a margin for VPWR noise.
     - plan:bench:adiabatic.
   * - C5
     - The pfet capacitors drive about 6.7 uA of peak body current per cell
       through an n-well tied only by the row's taps.
     - low
     - Listed for the adiabatic bench with the well resistance.
     - plan:bench:adiabatic.
   * - C6
     - With the clocks floating, a VPWR ramp at power-up pulls both clocks
       to 0.89 V; no limit is broken.
     - low
     - The generator's start-up order goes with the generator.
     - plan:macro:clock_generator.
   * - C7
     - The pfet capacitors' diffusion is also bound by the tap distance.
     - low
     - The layout is checked whole by Magic's rules.
     - signoff drc of aqs_inv_1, run C.

6. Findings of the DC-Mode Characterisation
===========================================

The findings below were made while stating the swing and characterising
aqs_inv_1. Each is listed with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - K1
     - With five pull-up fingers no pair of shares of VDD held 50 mV at both
       corners at once: the best pair, 0.367 and 0.538 of VDD, reached
       48.8 mV. Its middle lies 31 mV below the middle at which the cell was
       balanced at tt, and the balance at the stated middle was 24.3%.
     - high
     - Three pull-up fingers, and ACLKP's capacitors lengthened to 4.4 um
       (nfet) and 4.6 um (pfet) to keep C_P / C_N in its band. The pair
       with the largest margin at both corners, 0.368 and 0.528 of VDD,
       reaches 61.5 mV, and the balance at its middle is 2.8% at tt. Twelve
       other sizings on the schematic (weaker pull-up, stronger pull-down,
       larger D2, smaller D1, and pairs of these) traded margin against
       balance. On the schematic the three-finger pull-up gave 61.5 mV at
       3.1% and, with two more D2 fingers, 64.7 mV at 6.4%; the smaller
       change was taken.
     - transfer, balance and clockload of aqs_inv_1 in run K; the rows
       stated_margin_aqs_inv_1 and step_levels_aqs_inv_1.
   * - K2
     - The Liberty arcs start at the operating point with the input at L or
       H, as signoff's arcs check does (R6). A cell whose input has rested
       at the level of a driver held at a rail starts further from the
       middle. The balance bench from rest gave delays 1.6 to 2.2 times
       those of the tables, and OpenSTA with this Liberty was 34% to 40% short
       of ngspice on a chain of eight from rest and 4.6% to 10.5% short
       100 ns after a switch (run M).
     - high
     - None within the arcs check, which would fail tables taken from rest.
       The Liberty states its starting point, the datasheet gives the
       figures, and the case is listed as plan:miss:rested_delay.
     - tests/char/test_figures.py, two strict expected failures; the same
       bench started at the stated levels agrees with the tables within
       10%.
   * - K3
     - signoff reads the slew thresholds on an input's stated swing and on
       an output's own swing or on VDD. No pair of thresholds means the
       same voltages at an output and at the input it drives. Along a chain
       of eight from rest at tt OpenSTA carried slews of 91 ps to 157 ps
       where ngspice measured 38 ps to 51 ps on the stated swing (run M).
     - medium
     - The output slews are taken on the output's own swing, the accepted
       definition closest to the input's. Listed as
       plan:miss:slew_definition.
     - run M.
   * - K4
     - From 1e-16 S to 1e-17 S the chain low level of the resized
       aqs_inv_1 moved by 1.1%.
     - medium
     - gmin is 1e-17 S in signoff/aqs.toml (D3).
     - tests/gmin/test_gmin.py.

7. Findings of the Routed Block
===============================

The findings below were made while placing and routing the slice of block/.
Each is listed with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - The LEF of every cell said SYMMETRY Y, so OpenROAD placed library
       cells in N rows only. With 13 aqs_inv_1 in the slice, detailed
       placement failed on five of them (fan_0 to fan_3 and chain_6).
     - high
     - layout/lefout.py writes SYMMETRY X Y, as the kit's cells do, and
       both LEF files were rebuilt.
     - tests/block/test_routed.py (library cells in rows of orientation
       R0 and MX, read back from the ODB); tests/lef/test_abstract.py.
   * - B2
     - pdngen places its met1 to met4 stacks at the rails without looking
       at the cells. Where a met4 strap crosses a library cell, the stack's
       via2 pad on met2 reaches 0.185 um from the rail's centre, and the
       cell's clock pin starts at 0.35 um.
     - low
     - None needed: the gap of 0.165 um keeps the 0.14 um met2 spacing. In
       the routed slice two stacks lie over clock pins (chain_1 and
       fan_root_0).
     - signoff routed, drc/Magic and drc/KLayout, run N.
   * - B3
     - With a tap every 27.6 um in each row, a row segment between two taps
       is 27.14 um (59 sites) wide, and the top and bottom rows have a tap
       every 13.8 um. A library cell wider than 59 sites fits no segment,
       and aqs_inv_1 (42 sites) fits one per segment.
     - medium
     - None yet: the slice's core is sized for it (utilisation 32.8%). The
       cells of later steps must stay within 59 sites, or the flow must
       place its taps around them.
     - run N, with one aqs_inv_1 in each segment that holds one.
   * - B4
     - The library's LEF gives no antenna gate or diffusion area, so
       check_antennas cannot judge a net that ends on a library input. The
       flow's check found no violation on the slice, which covers only the
       kit's pins.
     - medium
     - Listed as plan:lef:antenna_areas until the LEF writer gives each
       input its gate area.
     - none yet.

8. Third Round: Cell Scale and the XOR2 Forms
=============================================

The third round of the architecture review (W1 to W3, Q1 to Q5) found the
cells far larger than their loads need. Each finding is listed below with
how this project covers it; the XOR2 findings belong to the cells that
follow aqs_inv_1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - aqs_inv_1 was 42 sites (52.55 um2, 14.0 times
       sky130_fd_sc_hd__inv_1) and a plain XOR2 at the same scale about 103
       sites, against 56 sites without taps.
     - high
     - A stage generator (layout/stage.py) draws every cell from a short
       description; aqs_inv_1 is redrawn at its least scale, 15 sites
       (18.77 um2, 5.0 times sky130_fd_sc_hd__inv_1). The generator refuses
       a cell past 56 sites.
     - aqs_inv_1.area_um2 of run P; tests/layout/test_stage.py (56 sites
       drawn, 57 refused). The aim of 12 sites is listed as
       plan:miss:aqs_inv_1_sites (finding G3).
   * - W2
     - Driven at L and H the clock-load bench cannot take C_P and C_N from
       a 100 ns ramp; the rails gave the larger spread in the one cell
       measured.
     - medium
     - The bench keeps the rails. The two-ramp method at L and H is shown
       once, with aqs_xor2_1.
     - clockload_levels_aqs_xor2_1 and the stretch row
       clock_levels_spread_aqs_xor2_1 in run Y.
   * - W3
     - Studies on the kit's ngspice model set put the ss margin 26 mV low.
     - medium
     - bench/scale.py runs the project's own benches with the
       configuration's header, which loads libs.tech/combined.
     - runs S and E; tests/bench/test_configuration.py (the header's
       model sections).
   * - Q1
     - The extracted cell is about 2.2 times slower than the scale study's
       schematic, so the least scale lies near one half, not a quarter.
     - high
     - The own rows wire_rise_aqs_inv_1 and wire_fall_aqs_inv_1 bound the
       balance bench with 5 fF of wire at 10 ns at both corners. At the
       least scale the margins and the 0.42 um floor bind first: the rise
       at ss with the wire is 8.10 ns.
     - balance_wire_aqs_inv_1 in run P; tests/char/test_figures.py
       compares the wired bench with the Liberty.
   * - Q2
     - The two-high stage of the XOR2 study was 34 um long in its p row.
     - high
     - The generator draws networks two high with parallel branches; the
       XOR2 cells size the stage for area and measure the three forms. Both
       cells are 43 sites or less (finding X7).
     - tests/layout/test_stage.py (a complex XOR stage and a NOR2 then
       AOI21 pair, clean in drc, lvs, lef and abutment); the form table of
       run U; aqs_xor2_1.area_um2 and aqs_xnor2_1.area_um2 in run Y.
   * - Q3
     - An XOR3 from the study's stages was 67 to 82 sites before
       compensation.
     - high
     - The XOR2 cells estimate the width of XOR3 from their drawn stages:
       past 56 sites (finding X4).
     - datasheet, section 8.5; plan:cell:aqs_xor3_1.
   * - Q4
     - The scale study's fractional multipliers make scale invariance hold
       by construction; drawn fingers lose margin.
     - medium
     - The sweep runs on whole fingers, and a point is accepted only from
       its extracted cell (G5).
     - run S on the schematic, run E on extracted cells, run P.
   * - Q5
     - Stages sized up to 10 ns put the deepest path at the point where R11
       lost its data.
     - high
     - The clock frequency stays free; the adiabatic bench states it.
     - plan:bench:adiabatic.

9. Findings of the Least Scale
==============================

The findings below were made while drawing aqs_inv_1 on the stage generator
and sizing it at its least scale. Each is listed with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - The kit's cells draw npc across their whole width at the gate
       contact row. A contact whose npc ends 0.135 um inside the cell edge
       lies 0.135 um from the neighbour's: in a trial drawing of the test
       cells before the band, abutment failed npc.2 in eight places against
       sky130_fd_sc_hd__dfxtp_1.
     - medium
     - Every cell carries one npc band along its gate contact row, from edge
       to edge, which merges with the kit's.
     - signoff abutment of aqs_inv_1 (run P) and of both test cells
       (tests/layout/test_stage.py).
   * - G2
     - In a complex XOR stage the p and n gate orders differ (BN A AN B over
       B A AN BN), so a gate between two others of different nets has no
       room for a contact, and contacts of one net cannot all be joined on
       the gate contact row.
     - medium
     - The generator stretches the diffusion at shared columns or breaks it
       to make room for a contact, moves the diodes on, and joins the runs of
       one net on met2 where the gate contact row is taken.
     - tests/layout/test_stage.py: both test cells pass drc, lvs, lef and
       abutment, and join B, BN (complex stage) and A, B (two stages) on met2.
   * - G3
     - The least core spans 6.7 sites, but its clock load changes with its
       data by 1.6 fF on ACLKP and 2.2 fF on ACLKN at tt (run P). For C_P / C_N to
       stay within 0.733 to 1.00 in both states, C_P with the output low
       must reach about 2.75 times the sum of the two changes, some 12 fF,
       so the capacitors, with the break before them, take 3.8 um of the
       6.9 um.
     - medium
     - None within this architecture: the capacitors are sized for a
       margin of at least 0.018 in the band at both corners. The issue's
       aim of 12 sites is listed.
     - clockload_aqs_inv_1 and clock_ratio_max/min_aqs_inv_1 in run P;
       plan:miss:aqs_inv_1_sites.
   * - G4
     - At 15 sites the capacitors of ACLKP hold 67% of their gate area in
       the pfet and those of ACLKN 59%, where C2 asked for the same split on
       both clocks (about 60%, near the 65% that held the ring).
     - low
     - Both splits lie around the 65% that held the ring, and the sign of
       the difference is not the one that failed in C2. An equal split
       costs one more site. The ring is measured with the adiabatic bench.
     - plan:bench:adiabatic.
   * - G5
     - On the schematic a pull-down of 0.42/0.40 gave 5.8% of balance at tt
       with four D2 fingers; extracted, the same core gave 11.1%, because
       the drawn DN and Y nodes slow the fall.
     - medium
     - The pull-down is 0.42/0.35, which the extracted cell balances to
       0.86%.
     - run E (with the widest pull-up the points at L = 0.4 miss the
       balance, 11.1% and 11.2%); balance_aqs_inv_1 in run P.
   * - G6
     - A via up to met2 on the gate contact row has a met1 landing 0.26 um
       tall, which leaves 0.095 um to an mcon landing on the next track:
       within two steps of a DN or inner column no via fits.
     - low
     - The generator searches beside the contact for a via and may move
       its cut 0.045 um off the row, away from the crowded track.
     - tests/layout/test_stage.py (drc of both test cells).

10. Findings of the XOR2 Cells
==============================

The findings below were made while sizing, drawing and measuring aqs_xor2_1
and aqs_xnor2_1, and in the design review of each change of form (X2 to X6 for
the XOR2, X10 to X14 for the XNOR2). Review figures come from its own decks on
the schematics with the kit's combined models and are not kept in the
repository; project figures come from the runs of the datasheet (section 9
there).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - X1
     - The two-stage XOR2 of architecture 2.3 (NOR2 then AOI21) at its
       starting grid held a worst margin of -7.6 to 24.4 mV at tt and 20.4
       to 41.3 mV at ss, in the arcs with the other input high.
     - high
     - aqs_xor2_1 is the NAND2 and OAI21 pair followed by an inverter
       stage, which held 93 mV or more on the same bench.
     - run U (bench/forms/aqs_xor2_1_two_stage.toml and
       aqs_xor2_1_inverted.toml); transfer_aqs_xor2_1 and the row
       stated_margin_aqs_xor2_1 in run Y.
   * - X2
     - With both inputs at the top rail, C_P / C_N of the first schematics
       came to 0.718 to 0.722 in the review's rail-to-rail clock ramp, below
       the band of 0.733 to 1.00.
     - medium
     - The capacitors are sized on the extracted cells with the project's
       clock-load bench, which signoff's rows judge, in every input state
       at both corners.
     - clockload_aqs_xor2_1, clockload_aqs_xnor2_1 and the rows
       clock_ratio_max/min of both cells in run Y.
   * - X3
     - The NOR2 and AOI21 XOR2 was rejected on margin at its starting
       sizes only. The review resized it (nfets of stage 1 at L = 0.5 um,
       two fingers in the series nfets of stage 2) to 61.6 mV at both
       corners.
     - medium
     - The resized point is in the form table: 67.0 and 61.6 mV, but 89%
       of imbalance at tt, a C_P spread of 4.4 fF, and the generator finds
       no free met1 track for its two-finger series nfets. The form is
       chosen on balance and width, not on margin alone.
     - run U (bench/forms/aqs_xor2_1_two_stage_resized.toml).
   * - X4
     - An XOR2 of three stages contradicts the fewest-stage argument of
       architecture 2.3, and two such cells in series make an XOR3 of about
       80 sites.
     - medium
     - XOR3 is estimated from two NOR2 and AOI21 pairs (four stages, no
       inverter): the generator finds no free met2 row to join the third
       stage's output, and the devices with doubled capacitors alone span
       67 sites. XOR3 and XNOR3 need the double-height frame of
       architecture 2.8.
     - run Z and the generator's refusal of
       bench/forms/aqs_xor3_1_estimate.py (datasheet, section 8.5);
       plan:cell:aqs_xor3_1 and plan:cell:aqs_xnor3_1.
   * - X5
     - The OAI21 pull-down of the first XNOR2, split into [A, N] and
       [B, N], lost margin and balance against the merged (A or B) then N.
     - low
     - None: the generator finds no room for the gate contacts of the
       merged network (B, A and N between steps 14 and 42). aqs_xnor2_1 now
       uses the AOI21 with a split pull-up, and aqs_xor2_1 keeps the split
       OAI21 pull-down, behind which its inverter stage holds the margin and
       the balance.
     - run V (points 2 and 3 of bench/forms/aqs_xnor2_1_extracted.toml
       miss on drawing).
   * - X6
     - At 100 C and tt the NAND2 node that starts aqs_xor2_1 (and the first
       XNOR2) rose to 0.83 V with both inputs high, and the XOR2 output then
       read 0.92 V where it should be low: a wrong value, where aqs_inv_1
       misses its level by 34 mV.
     - high
     - None here: the library is signed at 25 C, and the fast corner at
       100 C is planned. The miss is listed.
     - plan:miss:xor2_100C; plan:corner:ff_100C.
   * - X7
     - The NAND2 and OAI21 XNOR2, once extracted, took 11.19 ns at ss with
       5 fF of wire on its one-stage arcs (7.04 ns on the schematic) and
       gave 28.1% of imbalance at tt. More D1 and wider OAI21 nfets reached
       10.2 ns at best, with 36% to 53% of imbalance.
     - high
     - aqs_xnor2_1 is the NOR2 and AOI21 pair followed by an inverter
       stage, like aqs_xor2_1 from the other side: 8.9% of imbalance and
       8.65 ns per stage at ss with the wire, extracted.
     - run V (bench/forms/aqs_xnor2_1_extracted_first.toml,
       aqs_xnor2_1_extracted.toml and aqs_xnor2_1_inverted_extracted.toml);
       balance_aqs_xnor2_1 and balance_wire_aqs_xnor2_1 in run Y.
   * - X8
     - A chain of six aqs_xor2_1 on an arc through three stages is 18
       stages. At ss its sixth output had not left its old level 90 ns
       after the step (-469 mV against the stated level), though each
       stage met 10 ns with the wire.
     - medium
     - The NAND2 nfets at 0.655 um and a third D1 finger on N speed the
       stage that the three-stage arcs add: +13.0 mV with 9.44% of balance,
       the sixth cell unloaded; loaded, the chain still fails at ss.
       Wider NAND2 nfets alone reached -4.4 mV; with XP2N widened as well the
       chain passed but the three-stage arcs lost balance (21.5%). The chain
       of six is kept for every arc.
     - run Z (eleven variants); transfer_aqs_xor2_1 and the row
       step_levels_aqs_xor2_1 in run Y; plan:miss:loaded_chain.
   * - X9
     - An extracted sweep stopped at the first point that the generator
       could not draw, and lost the points already run.
     - low
     - Such a point is kept in the table with the miss 'drawing:' and no
       bench, as the schematic sweep does.
     - tests/bench/test_scale.py (a point past 56 sites beside a drawn one).
   * - X10
     - The review's balance bench, which replays the driver's edge through
       a voltage-controlled source, gave 20% to 36% per arc for the
       three-stage XNOR2 on the schematic at tt, and 7.3% for aqs_inv_1,
       where the project's bench gives 8.3% and 0.86%.
     - medium
     - None yet: the project's bench drives the cell from aqs_inv_1 itself,
       so the cell's own input loads the edge, as architecture 6.2 states
       the reference point, and its figure is the one the balance rows
       read. A non-unate arc of the Liberty is compared with it in the
       DC-mode characterisation of the XOR2 cells.
     - balance_aqs_xnor2_1 in run Y (8.9%); plan:miss:balance_bench_agreement.
   * - X11
     - The review put the worst pin margin of the three-stage XNOR2 at
       57.8 mV at tt (Y low with A high and B low), against 108 mV from the
       transfer bench.
     - medium
     - Not reproduced: an operating point of the extracted cell with A at H
       and B at L, loaded by aqs_inv_1, gives Y = 0.5546 V, 107.8 mV below
       L, as the bench does.
     - transfer_aqs_xnor2_1 in run Y; the operating point of run Z.
   * - X12
     - The internal XOR node X of the XNOR2 stays at 0.658 V at tt with
       both inputs equal, 46 mV short of L less 50 mV, and N of the NOR2
       stays below H with both inputs low; only the output stage restores
       the levels.
     - medium
     - None: the stated swing binds the pins, whose margins hold at both
       corners. At 100 C the output falls below H with both inputs high
       (review figure), which joins plan:miss:xor2_100C.
     - transfer_aqs_xnor2_1 in run Y; plan:miss:xor2_100C.
   * - X13
     - Capacitors copied from aqs_xor2_1 leave the clock ratio of the XNOR2
       unchecked; the review's two methods gave a C_P spread 30% above the
       XOR2's.
     - medium
     - The capacitors of aqs_xnor2_1 are its own, sized on the extracted
       cell with the clock-load bench in all four states at both corners.
     - run V (bench/forms/aqs_xnor2_1_inverted_extracted.toml);
       clock_ratio_max/min_aqs_xnor2_1 in run Y.
   * - X14
     - The chain of six through three stages passed on the schematic with
       its sixth output at 43 ns, and could fail once extracted.
     - low
     - The chain runs on the extracted cell in the transfer bench at both
       corners.
     - step_levels_aqs_xnor2_1 in run Y.
