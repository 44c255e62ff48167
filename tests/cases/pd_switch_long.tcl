# Test input for prims/build.tcl: gate length just above its greatest value

extends params/pd_switch.tcl
variant long {length 1.01}
