# Test input for prims/pin_check.py: the gate pin declared on metal 4, which the layout lacks

extends params/pd_switch.tcl
pin g met4
