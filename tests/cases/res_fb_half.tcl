# Test input for prims/build.tcl: a segment count that is not a whole number

extends params/res_fb.tcl
variant half {segments 2.5}
