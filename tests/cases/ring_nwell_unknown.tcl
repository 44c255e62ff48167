# Test input for prims/build.tcl: a parameter name that ring_nwell does not have

extends params/ring_nwell.tcl
variant unknown {height 5}
