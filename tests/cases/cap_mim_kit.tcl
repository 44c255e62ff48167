# Test input for prims/build.tcl: valid parameters, built against a kit that does not exist

extends params/cap_mim.tcl
variant kit {width 10.0 length 10.0}
