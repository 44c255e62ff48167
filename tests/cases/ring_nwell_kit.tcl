# Test input for prims/build.tcl: valid parameters, built against a kit that does not exist

extends params/ring_nwell.tcl
variant kit {width 1.0}
