# Test input for prims/build.tcl: a pair count that is not a whole number

extends params/inv_cc.tcl
variant half {pairs_a 2.5}
