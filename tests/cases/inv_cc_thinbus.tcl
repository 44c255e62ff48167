# Test input for prims/build.tcl: bus width just below its least value

extends params/inv_cc.tcl
variant thinbus {bus 0.39}
