# Test input for prims/build.tcl: ring width just below its least value

extends params/ring_ptap.tcl
variant thin {width 0.28}
