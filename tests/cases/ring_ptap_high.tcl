# Test input for prims/build.tcl: inner height just above its greatest value

extends params/ring_ptap.tcl
variant high {inner_height 60.01}
