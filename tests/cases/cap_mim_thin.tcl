# Test input for prims/build.tcl: plate width just below its least value

extends params/cap_mim.tcl
variant thin {width 0.99}
