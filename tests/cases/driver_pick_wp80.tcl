# sizing/pick.tcl with wp moved from 60 to 80 um
set pick {topology psplit wn 40 wp 80 rref 10k wsw 80 wr 6.0 rf 10k rb 12.5k cc 1p}
