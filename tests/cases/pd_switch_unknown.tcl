# Test input for prims/build.tcl: a variant sets a parameter that pd_switch does not have

extends params/pd_switch.tcl
variant unknown {widht 2.0}
