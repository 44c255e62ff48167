# Test input for prims/build.tcl: a segment count just above its greatest value

extends params/res_fb.tcl
variant many {segments 17}
