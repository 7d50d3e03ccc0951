# The library of signoff/aqs.toml with one cell more than the block uses
[library]
cells = ["aqs_inv_1", "aqs_xor2_1", "aqs_xnor2_1", "aqs_inv_2"]
