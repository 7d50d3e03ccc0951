# Bench Test Cases

The files below are ngspice output kept unchanged, and the tests in tests/bench read them as input for the parser and the failure checks. They were written when the pd2nw inverter was still named aqs_inv_1, so they carry that name; the cell is now aqs_pd2nw_inv_1.

| File | Run that produced it |
|------|----------------------|
| balance_tt.out | balance bench of the pd2nw inverter at tt_025C_1v80 under `signoff sim --schematic`, with rs_int=0 on each pd2nw junction |
| balance_pnp_measure_failed.out | balance bench with `--pnp` at tt_025C_1v80, where the output never crosses half of VDD and the rise measure fails |
| balance_operating_point_failed.out | balance bench on the first sizing of the pd2nw inverter with the kit's default rs_int, where the operating point fails and ngspice still prints zero delays |
| transient_budget_spent.out | an RC deck stopped by `stop after 30`, the time-point budget that the benches use to decide a stall |
