# sizing/pick.tcl with wr moved from 6 to 8 um
set pick {topology psplit wn 40 wp 60 rref 10k wsw 80 wr 8.0 rf 10k rb 12.5k cc 1p}
