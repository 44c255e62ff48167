# Test input for prims/build.tcl: finger count just below its least value

extends params/pd_switch.tcl
variant nofinger {fingers 0}
