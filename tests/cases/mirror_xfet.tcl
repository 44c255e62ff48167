# Test input for prims/build.tcl: a type that is not one of the choices

extends params/mirror.tcl
variant xfet {type xfet}
