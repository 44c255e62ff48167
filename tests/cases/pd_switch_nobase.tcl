# Test input for prims/build.tcl: extends a parameter file that does not exist

extends tests/cases/pd_switch_nosuch.tcl
variant nobase {}
