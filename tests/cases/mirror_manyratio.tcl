# Test input for prims/build.tcl: ratio just above its greatest value

extends params/mirror.tcl
variant manyratio {ratio 17}
