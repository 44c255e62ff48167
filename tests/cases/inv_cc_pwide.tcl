# Test input for prims/build.tcl: pfet finger width just above its greatest value

extends params/inv_cc.tcl
variant pwide {width_p 5.01}
