# Test input for prims/build.tcl: a parameter name that ring_ptap does not have

extends params/ring_ptap.tcl
variant unknown {height 5}
