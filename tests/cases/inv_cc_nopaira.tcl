# Test input for prims/build.tcl: pair count of inverter A just below its least value

extends params/inv_cc.tcl
variant nopaira {pairs_a 0}
