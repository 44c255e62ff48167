# Test input for prims/build.tcl: nfet finger width just above its greatest value

extends params/inv_cc.tcl
variant nwide {width_n 5.01}
