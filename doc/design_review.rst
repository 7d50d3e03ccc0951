..
   design_review.rst   Findings against the architecture and how each is covered

=============
Design Review
=============

1. Findings of the Architecture Review
======================================

The findings below come with the architecture, from its review and its
planning runs. Each keeps its failing case, its severity, the fix taken (or the
reason there is none) and the test or run that covers it here. Figures of
this project in all tables come from run A of the datasheet (section 4) unless
a row names another run; the reviewer's own figures (section 3) come from its
mock-up and ngspice runs. A row whose test belongs to a later
issue names that issue.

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
       (sky130_fd_pr__pnp_05v5_W0p68L0p68, forward gain about 18). With the
       input at 0 V and the output at 0.9 V, 15.6 uA left ACLKP and 1.5 uA
       reached the output. The extracted netlist holds a two-terminal diode,
       so signoff and the characteriser cannot see the substrate current.
     - high
     - The specification fixes pd2nw, so the cell keeps it. The chain is
       simulated a second time with the PNP in place of each junction
       (transfer_pnp_aqs_inv_1), and binding rows require that chain to
       reach the stated swing. They fail, and stand in signoff/pending.
     - transfer_pnp_aqs_inv_1 in signoff run (section 3 of the datasheet).
       The substrate bench substrate_aqs_inv_1 with output_share comes with
       the DC-mode characterisation issue.
   * - R2
     - Under a continuous row n-well an island has no room, and two library
       cells stacked across VGND put their islands 0.21 um apart
       (nwell.2a needs 1.27 um).
     - high
     - Pull-ups in VPWR well segments at both cell ends, each with its own
       n-tap; islands between y = 0.105 um and 1.26 um; library cells only in
       rows of orientation N. No single-height drawing cures the stacked case.
     - signoff abutment: clean against kit cells; the library-over-library
       stacks fail nwell.2a, hvi.5 and nwell.1 and are listed in
       signoff/pending. tests/abutment checks the N-row placements alone.
       The N-row rule in the routed block comes with the block issue.
   * - R3
     - The stated swing of 0.4 and 0.6 of VDD cannot be reached; at -40 C the
       inverter's gain falls below one.
     - high
     - The swing is derived from DC transfer curves with 50 mV margin at both
       signed corners; cold operation is a listed miss (plan:miss:below_25C).
     - transfer_aqs_inv_1 and the row transfer_margin_aqs_inv_1 (at least
       50 mV at each corner). The levels go into the logic check with the
       DC-mode characterisation issue.
   * - R4
     - Kit-sized 7 by 7 tables cost about 98 core-minutes.
     - medium
     - At most 12 points a table.
     - Test of the point count with the characteriser (DC-mode
       characterisation issue).
   * - R5
     - With W_p = 2 W_n the rise delay was four times the fall delay.
     - medium
     - Sized on the schematic first, then checked after extraction. The
       extracted cell needed a longer pull-down (L = 0.65 um) than the
       schematic (0.55 um), because the A wire of the wide cell adds about
       3 fF to each load.
     - balance_aqs_inv_1 in signoff run (datasheet, section 3).
   * - R6
     - An arc started from a set initial condition is about 7 ps faster than
       one started from the operating point.
     - medium
     - The balance bench starts each edge from the DC operating point of its
       input state and sets no initial condition.
     - bench/balance.py; the characteriser's arcs come with the DC-mode
       characterisation issue.
   * - R7
     - The half generator's free clock extremes reach 2.4 V at C_P = 2 C_N.
     - medium
     - Clock voltages are bounded from -0.3 V to 1.95 V. The cell's own
       C_P and C_N are measured now (case S3 below).
     - clockload_aqs_inv_1 with the rows clock_peak_aqs_inv_1 and
       clock_trough_aqs_inv_1; the adiabatic bench comes in step 6.
   * - P1
     - With the diodes on the clock side a chain of five inverters stalled.
     - high
     - Transistors on the clock side, diodes on the output side.
     - Chain levels of transfer_aqs_inv_1.
   * - P2
     - The kit's pd2nw_05v5 sets rs_int = 600 pOhm. The junction current is
       then resolved only in steps of about 30 nA, the operating point of the
       cell fails ("trouble with node dn"), and a transient stalls at 1.5 ns.
     - high
     - No solver setting cures it (tests/cases/p2/README.md lists each one
       tried). The cell is signed off on signoff extract's netlist with
       rs_int=0 added to each pd2nw instance (bench/zero_rs_int.py), as the
       kit's ESD wrapper passes; the reason stands in signoff/aqs.toml.
     - tests/p2: the stalling decks, bounded by a count of time points, and
       the comparison of the default and rs_int = 0.

2. Cases of the Second Review
=============================

The second review read the plan and the specification and gave three cases,
each run here in the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - Binding rows are simulated without the substrate PNP. With the PNP in
       place a chain of six aqs_inv_1 has no DC logic levels: it settles at
       about 0.40 and 0.43 of VDD at tt, against 0.28 and 0.69 with the
       two-terminal diode.
     - high
     - Still open. Binding rows substrate_chain_low_aqs_inv_1 and
       substrate_chain_high_aqs_inv_1 require the PNP chain to reach the
       swing, and substrate_junctions_aqs_inv_1 requires that both junctions
       were replaced, so that a substitution that changed nothing cannot
       pass. The high row fails and is listed.
     - transfer_pnp_aqs_inv_1 in signoff run.
   * - S2
     - Single-height cells can never stack across VGND, so the abutment miss
       is permanent and blocks a release.
     - high
     - Still open. The issue that lays out aqs_inv_1 requires a single-height
       cell and forbids hiding R2 by layout; a double-height variant stands as
       plan:cell:double_height.
     - signoff abutment (listed items); tests/abutment for the placements
       the library allows.
   * - S3
     - The compensation capacitors belong to no cell. Without one, the
       extracted cell's own C_P and C_N put the ACLKN peak at 3.0 V at tt when
       the output is high, and C_P/C_N moves from 5.0 to 0.90 with the data,
       so one fixed capacitor cannot balance both states.
     - high
     - Still open. Binding rows bound the peak and the trough over both data
       states with no added capacitor; the peak fails and is listed. The
       remedy is studied with the adiabatic bench (plan:bench:adiabatic).
     - clockload_aqs_inv_1 in signoff run; tests/clockload compares its
       capacitance with a small-signal estimate.

3. Review of the Proposed Changes
=================================

The changes proposed for aqs_inv_1 (VPB tied in the cell, the floorplan, the
sizing box, the P2 cure and the handling of S1 to S3) were worked through by
one reviewer on a mock-up of the floorplan and on short ngspice runs.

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
     - balance_aqs_inv_1.
   * - F2
     - C_P and C_N depend on the input state, so a row on one state misses
       the other extreme.
     - high
     - The clock-load bench measures both data states; two rows bound the
       worst peak and the worst trough.
     - clockload_aqs_inv_1.
   * - F3
     - Two library cells stacked across VPWR (one in an FS row) also fail
       abutment.
     - medium
     - Part of R2: library cells are never placed in FS rows. Listed.
     - signoff abutment (nwell.1, nwell.2a); tests/abutment.
   * - F4
     - signoff names abutment items per rule over the whole array, so the
       listed R2 items would also hide a real fault against a kit cell.
     - medium
     - The pending rows start with 'tool:' and an own check of the N-row
       placements stands in.
     - tests/abutment.
   * - F5
     - The island n-tap's nsdm started 0.105 um above the nsdm of a kit row
       below (nsdm.1).
     - medium
     - An nsdm band from y = -0.19 um to 0.19 um runs along VGND, and a psdm
       band along VPWR, as in the kit's cells; the edge implants follow the
       kit's tap cell.
     - signoff abutment (no nsdm.1 against kit cells).
   * - F6
     - li1 of the pull-up near the VPWR edge came within 0.14 um of the li1
       rail of the row above.
     - low
     - At most two contacts a source or drain column, so li1 ends at or
       below y = 2.465 um; the cell draws the li1 rails.
     - signoff abutment and drc.
   * - F7
     - The width range did not fit the diode range.
     - medium
     - The width follows the sizing: 27 sites with 2.0 um diodes.
     - tests/layout/test_aqs_inv_1_lef.py (width from a hand calculation).
   * - F8
     - With the default rs_int the diode current is resolved only in steps of
       about 30 nA, so a 0.1% comparison depends on the voltages chosen.
     - medium
     - The junction current agrees within 0.1%; the terminal-current and
       some transient samples do not, for that numerical reason, and stay as
       listed misses (strict expected failures in tests/p2).
     - tests/p2/test_rs_int_equivalence.py.
   * - F9
     - A PNP substitution that silently changed nothing would pass.
     - medium
     - The bench fails on a netlist with no pd2nw instance and prints the
       number replaced, which a binding row requires to be 2.
     - substrate_junctions_aqs_inv_1.
   * - F10
     - Each cell ties the row's n-well to VPWR.
     - low
     - No fix: the in-cell n-tap is the architecture's. The datasheet says
       so, and VPB is no pin (D1 below).
     - datasheet, section 2.
   * - F11
     - psdm drawn from the cell edge would overlap the n-tap's nsdm.
     - low
     - psdm of the segment starts at x = 0.45 um.
     - signoff drc.

4. Findings of This Project
===========================

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - With the end segments' n-taps tied to VPWR, a VPB port labelled on the
       well is shorted to VPWR, and LVS reports the two ports shorted.
     - medium
     - The pfet body is VPWR in the schematic and the cells have no VPB pin,
       as the kit's tap cell has none. Architecture sections 2.1 and 3 still
       list VPB.
     - signoff lvs (7 ports match).
   * - D2
     - After extraction the stated swing that holds at both corners at once
       reaches 47.1 mV, not 50 mV; each corner alone reaches 50 mV.
     - medium
     - Balance needs the longer pull-down, which costs gain. Listed as
       plan:stated_swing_margin for the DC-mode characterisation issue.
     - transfer_aqs_inv_1 at both corners (datasheet, section 3).
