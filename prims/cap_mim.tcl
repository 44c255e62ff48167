# MIM capacitor: a cap_mim_m3_1 plate over its met3 bottom plate, contacted to
# met4 over its whole area for the top plate

namespace eval cap_mim {
    namespace path ::draw
}

proc cap_mim::draw {values} {
    set width [dict get $values width]
    set length [dict get $values length]

    # plate and bottom plate
    set plate [rect mimcap 0 0 $width $length]
    set bottom [rect metal3 {*}[grow $plate [rule capm.3]]]

    # Magic draws the MIM contact, as it does via3, as the cut grown by via3.4,
    # so its inset from the plate is capm.4 less via3.4
    set contact [rect mimcc {*}[grow $plate [expr {[rule via3.4] - [rule capm.4]}]]]
    set top [rect metal4 {*}[grow $contact [expr {[rule met4.3] - [rule via3.4]}]]]

    # Label the bottom plate on its left edge, clear of the top plate's label,
    # because Magic's port commands take the first label that the box touches.
    pin top met4 $top
    lassign $bottom x1 y1 x2 y2
    pin bot met3 [list $x1 $y1 [lindex $plate 0] $y2]
}

proc cap_mim::netlist {cell values} {
    return [join [list \
        ".subckt $cell top bot" \
        "XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=[netlist::number [dict get $values width]] l=[netlist::number [dict get $values length]]" \
        ".ends $cell"] \n]
}
