# Test input for prims/build.tcl: a segment length just below its least value

extends params/res_fb.tcl
variant short {length 0.50}
