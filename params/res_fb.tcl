# Feedback and bias resistor: a res_high_po serpentine of equal segments

primitive res_fb

# width and length in um, each segment's as the kit's model takes them. The
# kit models and extracts res_high_po at these widths only. The least length
# leaves a drawn body of 0.35 um, the least that Magic's rules allow.
parameter width    0.69  {0.35 0.69 1.41 2.85} choice
parameter length   4.185 {0.51 50.0}
parameter segments 4     {1 16} integer

pin a   met1
pin b   met1
pin sub met1

variant default {}
variant bias    {segments 5}
variant small   {width 0.35 length 0.51 segments 1}
variant large   {width 2.85 length 50.0 segments 16}
variant narrow  {width 0.35 length 50.0 segments 16}
variant odd     {width 1.41 length 0.51 segments 3}
