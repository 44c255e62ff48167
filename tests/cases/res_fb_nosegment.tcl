# Test input for prims/build.tcl: a segment count just below its least value

extends params/res_fb.tcl
variant nosegment {segments 0}
