# Test input for prims/build.tcl: gate length just above its greatest value

extends params/inv_cc.tcl
variant long {length 1.01}
