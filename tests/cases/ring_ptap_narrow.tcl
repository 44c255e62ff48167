# Test input for prims/build.tcl: inner width just below its least value

extends params/ring_ptap.tcl
variant narrow {inner_width 0.49}
