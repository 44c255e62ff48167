# sizing/pick.tcl with rf moved from 10k to 15k
set pick {topology psplit wn 40 wp 60 rref 10k wsw 80 wr 6.0 rf 15k rb 12.5k cc 1p}
