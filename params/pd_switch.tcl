# Series power-down switch: one nfet or pfet of several fingers with its tap strip

primitive pd_switch

# widths and lengths in um; bus is the source and drain bus width
parameter type    nfet {nfet pfet} choice
parameter width   2.0  {0.42 5.0}
parameter length  0.15 {0.15 1.0}
parameter fingers 8    {1 32} integer
parameter bus     0.5  {0.3 2.0}

pin d met2
pin g met1
pin s met1
pin b met1

variant default  {}
variant small    {width 0.42 fingers 1 bus 0.3}
variant large    {width 5.0 fingers 32 length 1.0 bus 2.0}
variant odd      {width 1.0 fingers 3 length 0.5}
variant pdefault {type pfet width 4.0 fingers 4}
variant psmall   {type pfet width 0.42 fingers 1 length 1.0 bus 0.3}
variant plarge   {type pfet width 5.0 fingers 32 bus 2.0}
variant gain     {fingers 20}
variant pgain    {type pfet width 4.0 fingers 20}
variant ref      {fingers 2}
variant hold     {type pfet width 1.0 fingers 1}
