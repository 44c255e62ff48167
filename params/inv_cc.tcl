# Common-centroid inverter pair: inverters A and B in one nfet row and one pfet row

primitive inv_cc

# widths and lengths in um; width_n and width_p are per finger, pairs_a and
# pairs_b count finger pairs of each inverter in each row, bus is the source
# and output bus width
parameter width_n 2.0  {0.42 5.0}
parameter width_p 4.0  {0.42 5.0}
parameter length  0.15 {0.15 1.0}
parameter pairs_a 10   {1 16} integer
parameter pairs_b 10   {1 16} integer
parameter bus     0.5  {0.4 2.0}

pin ina_n met1
pin ina_p met1
pin outa  met3
pin inb_n met1
pin inb_p met1
pin outb  met3
pin sn    met1
pin sp    met1
pin vss   met1
pin vdd   met1

variant default {}
variant small   {width_n 0.42 width_p 0.42 pairs_a 1 pairs_b 1 bus 0.4}
variant large   {width_n 5.0 width_p 5.0 length 1.0 pairs_a 16 pairs_b 16 bus 2.0}
variant skewed  {width_n 1.0 width_p 2.0 length 0.5 pairs_a 4 pairs_b 2}
variant oddskew {width_n 0.42 width_p 5.0 pairs_a 3 pairs_b 1 bus 0.4}
variant gain    {width_p 3.0 pairs_b 1}
