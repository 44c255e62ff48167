# Test input for prims/build.tcl: bus width just above its greatest value

extends params/inv_cc.tcl
variant widebus {bus 2.01}
