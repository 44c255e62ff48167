# Test input for prims/build.tcl and prims/pin_check.py: the body pin b is not declared, but the generator draws it

primitive pd_switch

parameter type    nfet {nfet pfet} choice
parameter width   2.0  {0.42 5.0}
parameter length  0.15 {0.15 1.0}
parameter fingers 8    {1 32} integer
parameter bus     0.5  {0.3 2.0}

pin d met2
pin g met1
pin s met1

variant default {}
variant pinundeclared {}
