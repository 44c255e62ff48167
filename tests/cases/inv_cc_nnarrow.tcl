# Test input for prims/build.tcl: nfet finger width just below its least value

extends params/inv_cc.tcl
variant nnarrow {width_n 0.41}
