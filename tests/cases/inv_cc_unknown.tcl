# Test input for prims/build.tcl: a variant sets a parameter that inv_cc does not have

extends params/inv_cc.tcl
variant unknown {pairs 4}
