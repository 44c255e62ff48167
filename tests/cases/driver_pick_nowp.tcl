# sizing/pick.tcl without wp
set pick {topology psplit wn 40 rref 10k wsw 80 wr 6.0 rf 10k rb 12.5k cc 1p}
