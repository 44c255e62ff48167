# Test input for prims/build.tcl: extends after the primitive is declared

primitive pd_switch
extends params/pd_switch.tcl
variant late {}
