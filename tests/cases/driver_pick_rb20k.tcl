# sizing/pick.tcl with rb moved from 12.5k to 20k
set pick {topology psplit wn 40 wp 60 rref 10k wsw 80 wr 6.0 rf 10k rb 20k cc 1p}
