# N-well guard ring: a closed ring of n-well tap around an inner area, the well
# over both

primitive ring_nwell

# lengths in um; the inner area is what the ring encloses, width the ring's own
parameter inner_width  20.0 {0.5 60.0}
parameter inner_height 10.0 {0.5 60.0}
parameter width        0.5  {0.29 2.0}

pin ring met1

variant default {}
variant small   {inner_width 0.5 inner_height 0.5 width 0.29}
variant large   {inner_width 60.0 inner_height 60.0 width 2.0}
variant wide    {inner_width 5.0 inner_height 5.0 width 2.0}
variant flat    {inner_width 60.0 inner_height 0.5 width 0.29}
variant bias    {inner_width 9.0 inner_height 7.0}
