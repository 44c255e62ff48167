# Test input for prims/build.tcl: a width just above the greatest of the kit's widths

extends params/res_fb.tcl
variant wide {width 2.86}
