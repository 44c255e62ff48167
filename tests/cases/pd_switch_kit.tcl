# Test input for prims/build.tcl: valid parameters, built against a kit that does not exist

extends params/pd_switch.tcl
variant kit {fingers 2}
