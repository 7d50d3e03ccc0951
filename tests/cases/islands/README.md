# Island test cases

`aqs_pd2nw_inv_1.spice` is aqs_pd2nw_inv_1 written by hand in the form of the
netlist that `make extracted` writes into build/extracted_rs0: Magic's device
lines with lower-case inner nets (dp, dn), rs_int=0 on each pd2nw instance, and
a few wiring capacitors. The tests in tests/islands read it with the layout that
layout/aqs_pd2nw_inv_1.py draws from cells/aqs_pd2nw_inv_1.spice.
