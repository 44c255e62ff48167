# Test input for prims/build.tcl: length just below its least value

extends params/mirror.tcl
variant short {length 0.14}
