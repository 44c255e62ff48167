# sizing/pick.tcl cut short inside its pick
set pick {topology psplit wn 40 wp 60 rref 10k
