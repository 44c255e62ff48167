# Test input for prims/build.tcl: a variant sets a parameter that res_fb does not have

extends params/res_fb.tcl
variant unknown {segment 4}
