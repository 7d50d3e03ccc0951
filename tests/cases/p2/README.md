# Hazard P2: pd2nw series resistance stalls ngspice

## 1. Cause

The kit's `sky130_fd_pr__diode_pd2nw_05v5` subcircuit sets `rs_int = {600*1e-12}`
and passes it to its junction as the series resistance `rs`. The junction of these
cases (0.16 um²) then has a few nano-ohms, a conductance near 2^28 S, between its
anode and an internal node. One ulp of an anode voltage between 0.5 V and 1 V
(2^-53 V) moves the current through that conductance by 2^-25 A, about 30 nA, which
is far above the default abstol of 1 pA.

That step is seen directly at DC. The terminal current of a single junction reads
0 A at 0.5 V, 29.8 nA at 0.6 V and 298.0 nA at 0.7 V, against 0.96 nA, 16.6 nA and
288.7 nA for the junction itself and for the same junction with `rs_int = 0`
(tt_025C_1v80). In a transient where a pfet drain meets the anode, ngspice 45 cuts
the time step until the run no longer advances. The kit's own ESD wrapper,
`sky130_fd_pr__diode_pd2nw_05v5_esd`, instantiates the same junction with
`rs_int = {0*1e-12}`.

## 2. Reproduction

The decks below carry the kit includes in the order that signoff's header uses,
with the kit at `/opt/pdk/sky130A`. The `.spiceinit` beside them holds the start-up
lines that signoff writes, so the decks run from this folder as they do under
signoff:

    cd tests/cases/p2
    ngspice -b stall_charging_path.sp

| File | Contents |
| --- | --- |
| `stall_charging_path.sp` | pfet_01v8_hvt (w = 1 um, l = 0.15 um) drain on a 0.16 um² pd2nw anode, 2 fF and 10 MOhm on the cathode, input falling at 1 ns |
| `cured_charging_path.sp` | the same deck with `rs_int=0` on the junction |
| `stall_cell.sp` | a fixed copy of aqs_inv_1 as first sized, in DC mode, with a 2 fF load |
| `extracted_aqs_inv_1.spice` | aqs_inv_1 written by hand in the form of signoff's extracted netlists, the input of the rewrite tests |

Every deck bounds its transient by a count of time points with `stop after`, then
prints `end_time`, `points` and `stalled`. A run is stalled when it ends short of its
stop time with the budget spent. The healthy charging path needs 1020 points for
20 ns, so its budget of 5000 leaves a margin of five. With a budget of 50000 the
stalled run reaches only 1.528 ns, so more points do not help.

The results of the decks are listed in the following table.

| Deck | Corner | rs_int | Budget | End time | Result |
| --- | --- | --- | --- | --- | --- |
| charging path | tt_025C_1v80 | kit | 5000 | 1.515 ns | stalled |
| charging path | ss_025C_1v60 | kit | 5000 | 1.538 ns | stalled |
| charging path | tt_025C_1v80 | 0 | 5000 | 20 ns in 1020 points | runs, Y = 1.132 V at 9 ns |
| charging path | ss_025C_1v60 | 0 | 5000 | 20 ns in 1020 points | runs, Y = 0.939 V at 9 ns |
| whole cell | tt_025C_1v80 | kit | 10000 | 0.136 ns | stalled |
| whole cell | tt_025C_1v80 | 0 | 10000 | 40 ns in 2037 points | runs, Y from 0.565 V to 1.247 V |

The whole-cell deck starts from zero with `uic`. Its operating point fails with the
kit's rs_int, and ngspice then falls back to a transient operating point that no
time-point budget bounds. The clock-load bench meets the same failure at both
corners ("Transient op failed, timestep too small").

## 3. Solver settings

Each setting below was added as one `.option` line to `stall_charging_path.sp` at
tt_025C_1v80, which is the way signoff's `[spice] options` reaches every
simulation. The reference for the output is the rs_int = 0 run, with Y = 0.8226 V
at 19 ns.

| Setting | End time (ns) | Result |
| --- | --- | --- |
| none | 1.515 | stalled |
| method=gear | 1.511 | stalled |
| method=gear maxord=2 | 1.511 | stalled |
| reltol=1e-4 | 1.479 | stalled |
| reltol=1e-2 | 1.539 | stalled |
| abstol=1e-10 | 1.514 | stalled |
| abstol=1e-8 | 12.29 | stalled |
| abstol=3e-8 | 20 | runs, Y = 0.8694 V at 19 ns (47 mV off) |
| abstol=1e-7 | 20 | runs, Y = 0.8753 V at 19 ns (53 mV off) |
| vntol=1e-4 | 1.513 | stalled |
| chgtol=1e-12 | 1.515 | stalled |
| trtol=1 | 1.515 | stalled |
| trtol=20 | 1.515 | stalled |
| gmin=1e-10 | 1.512 | stalled |
| rshunt=1e12 | 1.513 | stalled |
| rshunt=1e9 | 1.512 | stalled |
| klu | 1.516 | stalled |
| itl4=100 | 1.515 | stalled |
| xmu=0.3 | 1.511 | stalled |
| method=gear reltol=1e-4 gmin=1e-10 rshunt=1e9 klu | 1.502 | stalled |

Only an abstol at or above the current step lets the run through, and then the
output is wrong by about 50 mV. On the whole cell, abstol = 1e-8 still stalls at
9.0 ns, and abstol = 1e-7 finishes with a peak of 1.282 V against 1.247 V. Such an
abstol is also four orders above the picoampere currents that set the DC levels
of the output. No solver setting is therefore a cure, and none is proposed for the
`[spice]` section. Start-up lines (`init`) were not tried apart from those signoff
writes itself, because an `option` line there sets the same solver options as
`.option` in the deck.

## 4. Cure

`bench/zero_rs_int.py` copies a netlist and adds `rs_int=0` to each
`sky130_fd_pr__diode_pd2nw_05v5` instance, leaving every other line as it was:

    python3 bench/zero_rs_int.py build/extracted/aqs_inv_1.spice build/extracted_rs0/aqs_inv_1.spice

It fails with a message and writes nothing when the input is missing, is not a
text netlist, has a garbled pd2nw instance or no pd2nw instance at all, or already
sets a non-zero rs_int. An instance that already sets `rs_int=0` is kept, so the
rewrite can be applied twice.

The equivalence of the two models was checked on one 0.16 um² junction at both
corners. The junction current at 0.5 V, 0.6 V and 0.7 V agrees to far better than
0.1%. The terminal current does not, because of the step described in section 1,
and that test is kept as a listed miss. In a transient through a 10 kOhm resistor,
the anode voltage agrees within 0.1% at every sample except one on the falling
edge, where both runs carry integration error above 0.1%. The resistor current
agrees within 0.1% except at that sample and at two samples of 2.2 uA and 2.8 uA
at ss_025C_1v60, where the kit's current step shows again. These misses are listed
with their reasons in the tests.

## 5. Tests

The tests run every deck of this folder and the rewrite:

    .venv/bin/python -m pytest tests/p2

| File | Contents |
| --- | --- |
| `tests/p2/test_stall.py` | the stall at both corners, the rs_int = 0 runs, and every setting of section 3 |
| `tests/p2/test_rs_int_equivalence.py` | DC and transient agreement of one junction with and without rs_int |
| `tests/p2/test_zero_rs_int.py` | the rewrite, its refusals, and a transient of the rewritten netlist |
