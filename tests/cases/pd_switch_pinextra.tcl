# Test input for prims/build.tcl: a declared pin that the generator does not draw

extends params/pd_switch.tcl
pin x met1
variant pinextra {}
