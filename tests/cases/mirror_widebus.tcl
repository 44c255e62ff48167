# Test input for prims/build.tcl: bus just above its greatest value

extends params/mirror.tcl
variant widebus {bus 2.01}
