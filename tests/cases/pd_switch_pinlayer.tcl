# Test input for prims/build.tcl: pin d declared on metal 1, which the generator does not draw it on

extends params/pd_switch.tcl
pin d met1
variant pinlayer {}
