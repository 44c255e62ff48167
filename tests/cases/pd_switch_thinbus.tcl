# Test input for prims/build.tcl: bus width just below its least value

extends params/pd_switch.tcl
variant thinbus {bus 0.29}
