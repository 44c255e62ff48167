# Test input for prims/build.tcl: a device type that is not one of the choices

extends params/pd_switch.tcl
variant xfet {type xfet}
