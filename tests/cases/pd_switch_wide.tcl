# Test input for prims/build.tcl: finger width just above its greatest value

extends params/pd_switch.tcl
variant wide {width 5.01}
