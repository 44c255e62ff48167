# Test input for prims/build.tcl: pair count of inverter B just below its least value

extends params/inv_cc.tcl
variant nopairb {pairs_b 0}
