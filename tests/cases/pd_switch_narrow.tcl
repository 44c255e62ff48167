# Test input for prims/build.tcl: finger width just below its least value

extends params/pd_switch.tcl
variant narrow {width 0.41}
