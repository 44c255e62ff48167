# Test input for prims/build.tcl: pfet finger width just below its least value

extends params/inv_cc.tcl
variant pnarrow {width_p 0.41}
