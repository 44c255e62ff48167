# MIM capacitor: one cap_mim_m3_1 plate between met3 and met4

primitive cap_mim

# plate width (x) and length (y) in um
parameter width  22.0 {1.0 30.0}
parameter length 22.0 {1.0 30.0}

pin top met4
pin bot met3

variant default {}
variant least   {width 1.0 length 1.0}
variant largest {width 30.0 length 30.0}
variant narrow  {width 1.5 length 30.0}
variant wide    {width 30.0 length 8.0}
