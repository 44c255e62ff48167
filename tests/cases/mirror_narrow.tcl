# Test input for prims/build.tcl: width just below its least value

extends params/mirror.tcl
variant narrow {width 0.41}
