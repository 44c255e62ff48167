# Test input for prims/build.tcl: bus just below its least value

extends params/mirror.tcl
variant thinbus {bus 0.39}
