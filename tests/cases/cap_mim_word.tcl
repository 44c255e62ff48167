# Test input for prims/build.tcl: a plate width that is not a number

extends params/cap_mim.tcl
variant word {width twenty}
