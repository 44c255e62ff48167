# Test input for prims/build.tcl: pair count of inverter A just above its greatest value

extends params/inv_cc.tcl
variant manya {pairs_a 17}
