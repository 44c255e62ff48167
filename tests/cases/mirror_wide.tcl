# Test input for prims/build.tcl: width just above its greatest value

extends params/mirror.tcl
variant wide {width 5.01}
