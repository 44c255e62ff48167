# sizing/pick.tcl with wsw moved from 80 to 100 um
set pick {topology psplit wn 40 wp 60 rref 10k wsw 100 wr 6.0 rf 10k rb 12.5k cc 1p}
