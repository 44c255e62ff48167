# Test input for prims/build.tcl: plate length just below its least value

extends params/cap_mim.tcl
variant short {length 0.99}
