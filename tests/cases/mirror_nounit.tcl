# Test input for prims/build.tcl: unit just below its least value

extends params/mirror.tcl
variant nounit {unit 0}
