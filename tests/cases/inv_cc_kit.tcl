# Test input for prims/build.tcl: valid parameters, built against a kit that does not exist

extends params/inv_cc.tcl
variant kit {pairs_a 2 pairs_b 2}
