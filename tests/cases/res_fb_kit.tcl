# Test input for prims/build.tcl: valid parameters, built against a kit that does not exist

extends params/res_fb.tcl
variant kit {segments 2}
