# N-well guard ring around the inner area from (0, 0) to the inner width and
# height, with the well over the ring and the whole inner area, so that a pfet
# group placed inside shares it. The ring is recorded in the cell's "ring"
# property (kind, inner area, width), which prims/ring_check.tcl reads.

namespace eval ring_nwell {
    namespace path ::draw
}

proc ring_nwell::draw {values} {
    set inner [list 0 0 [dict get $values inner_width] [dict get $values inner_height]]
    set width [dict get $values width]
    set sides [tap_ring ntap $inner $width]
    rect nwell {*}[grow $inner [expr {$width + [rule difftap.10]}]]
    magic property ring [list nwell {*}$inner $width]
    pin ring met1 [lindex $sides 0] power
}

proc ring_nwell::netlist {cell values} {
    return ".subckt $cell ring\n.ends $cell"
}
