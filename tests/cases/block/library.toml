# The library of signoff/aqs.toml as the block uses it
[library]
cells = ["aqs_inv_1", "aqs_xor2_1", "aqs_xnor2_1"]
