# Test input for prims/build.tcl: a segment length just above its greatest value

extends params/res_fb.tcl
variant long {length 50.01}
