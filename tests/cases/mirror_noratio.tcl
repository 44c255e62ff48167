# Test input for prims/build.tcl: ratio just below its least value

extends params/mirror.tcl
variant noratio {ratio 0}
