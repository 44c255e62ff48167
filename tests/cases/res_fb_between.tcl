# Test input for prims/build.tcl: a width between two of the kit's widths

extends params/res_fb.tcl
variant between {width 1.0}
