# sizing/pick.tcl with cc moved from 1p to 2p
set pick {topology psplit wn 40 wp 60 rref 10k wsw 80 wr 6.0 rf 10k rb 12.5k cc 2p}
