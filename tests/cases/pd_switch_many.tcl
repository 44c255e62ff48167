# Test input for prims/build.tcl: finger count just above its greatest value

extends params/pd_switch.tcl
variant many {fingers 33}
