# Test input for prims/build.tcl: inner width just above its greatest value

extends params/ring_nwell.tcl
variant broad {inner_width 60.01}
