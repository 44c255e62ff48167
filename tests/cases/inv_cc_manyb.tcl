# Test input for prims/build.tcl: pair count of inverter B just above its greatest value

extends params/inv_cc.tcl
variant manyb {pairs_b 17}
