# Test input for prims/build.tcl: a parameter name that mirror does not have

extends params/mirror.tcl
variant unknown {units 2}
