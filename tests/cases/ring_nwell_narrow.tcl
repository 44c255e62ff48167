# Test input for prims/build.tcl: inner width just below its least value

extends params/ring_nwell.tcl
variant narrow {inner_width 0.49}
