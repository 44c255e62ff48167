# sizing/pick.tcl with wn written as a word
set pick {topology psplit wn forty wp 60 rref 10k wsw 80 wr 6.0 rf 10k rb 12.5k cc 1p}
