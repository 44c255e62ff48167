# Test input for prims/build.tcl: inner height just below its least value

extends params/ring_ptap.tcl
variant low {inner_height 0.49}
