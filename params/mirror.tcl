# Interdigitated current mirror: reference and output fingers in one row

primitive mirror

# widths and lengths in um; width is per finger, unit counts the reference's
# finger pairs and the output has ratio times as many; bus is the source and
# drain bus width
parameter type   pfet {nfet pfet} choice
parameter width  3.0  {0.42 5.0}
parameter length 0.15 {0.15 1.0}
parameter unit   1    {1 4} integer
parameter ratio  4    {1 16} integer
parameter bus    0.5  {0.4 2.0}

pin ref met3
pin out met3
pin g   met1
pin s   met1
pin b   met1

variant default {}
variant nsmall  {type nfet width 0.42 ratio 1 bus 0.4}
variant large   {width 5.0 length 1.0 unit 4 ratio 16 bus 2.0}
variant nodd    {type nfet width 1.0 length 0.5 unit 3 ratio 5}
variant pone    {width 0.42 ratio 1}
variant bias    {ratio 1}
