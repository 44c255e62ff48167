# Test input for prims/build.tcl: length just above its greatest value

extends params/mirror.tcl
variant long {length 1.01}
