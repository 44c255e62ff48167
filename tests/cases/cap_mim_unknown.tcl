# Test input for prims/build.tcl: a variant sets a parameter that cap_mim does not have

extends params/cap_mim.tcl
variant unknown {lenght 22.0}
