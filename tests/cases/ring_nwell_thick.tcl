# Test input for prims/build.tcl: ring width just above its greatest value

extends params/ring_nwell.tcl
variant thick {width 2.01}
