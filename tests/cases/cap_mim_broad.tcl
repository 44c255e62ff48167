# Test input for prims/build.tcl: plate width just above its greatest value

extends params/cap_mim.tcl
variant broad {width 30.01}
