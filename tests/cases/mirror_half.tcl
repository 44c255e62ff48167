# Test input for prims/build.tcl: a ratio that is not a whole number

extends params/mirror.tcl
variant half {ratio 2.5}
