#------------------------------------------------------------------------------
# stagecase.toml       Drawn checks of the stage generator's test cells
#------------------------------------------------------------------------------

# Run from a folder that holds cells/, gds/ and lef/ of the test cells; only
# drc, lvs, lef and abutment are asked for.
kind = "cells"
kit  = "sky130"

[library]
cells     = ["aqs_stagecase_xor", "aqs_stagecase_xor2s"]
layout    = "gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef       = ["lef/{cell}.lef"]
tap       = "sky130_fd_sc_hd__tapvpwrvgnd_1"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "ss_025C_1v60"
process = "ss"
vdd     = 1.6
temp    = 25
