# Test input for prims/build.tcl: a finger count that is not a whole number

extends params/pd_switch.tcl
variant half {fingers 2.5}
