# sizing/pick.tcl with wn moved from 40 to 50 um, which the schematic does not follow
set pick {topology psplit wn 50 wp 60 rref 10k wsw 80 wr 6.0 rf 10k rb 12.5k cc 1p}
