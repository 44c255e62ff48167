# Test input for prims/build.tcl: gate length just below its least value

extends params/inv_cc.tcl
variant short {length 0.14}
