# Test input for prims/build.tcl: plate length just above its greatest value

extends params/cap_mim.tcl
variant long {length 30.01}
