# Test input for prims/build.tcl: unit just above its greatest value

extends params/mirror.tcl
variant manyunit {unit 5}
