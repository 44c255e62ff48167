# Test input for prims/build.tcl: valid parameters, built against a kit that does not exist

extends params/mirror.tcl
variant kit {ratio 2}
