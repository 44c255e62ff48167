# Test input for prims/build.tcl: an unbalanced brace in a variant

extends params/pd_switch.tcl
variant garbled {width 2.0 fingers 4
