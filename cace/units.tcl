# CACE keeps every figure in SI units and shows it in the datasheet's unit. It
# reads no prefix from um2, the area's unit, so it shows the area, which Magic
# gives it in square metres, as 0.000 um2.

namespace eval units {
    variable scale {dB 1 V 1 mA 1e-3 uA 1e-6 ns 1e-9 MHz 1e6 nV/rtHz 1e-9 um2 1e-12}
}

# The SI value of one unit of the datasheet's
proc units::scale {unit} {
    variable scale
    if {![dict exists $scale $unit]} {
        error "no scale for the unit $unit"
    }
    return [dict get $scale $unit]
}
