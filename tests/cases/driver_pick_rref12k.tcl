# sizing/pick.tcl with rref moved from 10k to 12k
set pick {topology psplit wn 40 wp 60 rref 12k wsw 80 wr 6.0 rf 10k rb 12.5k cc 1p}
