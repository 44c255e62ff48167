# Test input for prims/build.tcl: a width just below the least of the kit's widths

extends params/res_fb.tcl
variant thin {width 0.34}
