# P-tap guard ring around the inner area from (0, 0) to the inner width and
# height. The ring is recorded in the cell's "ring" property (kind, inner
# area, width), which prims/ring_check.tcl reads.

namespace eval ring_ptap {
    namespace path ::draw
}

proc ring_ptap::draw {values} {
    set inner [list 0 0 [dict get $values inner_width] [dict get $values inner_height]]
    set width [dict get $values width]
    set sides [tap_ring ptap $inner $width]
    magic property ring [list ptap {*}$inner $width]
    pin ring met1 [lindex $sides 0] ground
}

proc ring_ptap::netlist {cell values} {
    return ".subckt $cell ring\n.ends $cell"
}
