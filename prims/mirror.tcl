# Interdigitated current mirror: reference (a) and output (b) fingers in one
# row, in common-centroid order, with a dummy at each end and one gate strap.
#
# Bottom to top: tap strip, source bus, the row, the gate strap, and the ref
# and out buses on m3, which the drain columns reach on m2.

source [file join [file dirname [file normalize [info script]]] row.tcl]

namespace eval mirror {
    namespace path ::draw
}

proc mirror::draw {values} {
    set type [dict get $values type]
    set width [dict get $values width]
    set length [dict get $values length]
    set bus [dict get $values bus]
    set pairs_a [dict get $values unit]
    set pairs_b [expr {$pairs_a * [dict get $values ratio]}]
    set fingers [row::order $pairs_a $pairs_b]
    set first [row::first $pairs_a $pairs_b]
    lassign [row::pitch $length $first] pitch to_gate

    row::frame 0.0 1.0
    set row [row::draw $type $width $length $pitch $to_gate $fingers $first {near {a b}} $bus]
    set top [dict get [row::heights $type $width $bus] near_top]

    # drain buses, ref nearer the row
    set bus_a [list $top [expr {$top + $bus}]]
    set bus_b [list [expr {$top + $bus + [rule met3.2]}] [expr {$top + 2 * $bus + [rule met3.2]}]]
    set columns [dict get $row drains]
    set left [lindex $columns 0 2 0]
    set right [lindex $columns end 2 2]
    foreach column $columns {
        lassign $column owner centre via
        set rows [expr {$owner eq "a" ? $bus_a : $bus_b}]
        rect metal2 [lindex $via 0] [lindex $via 1] [lindex $via 2] [lindex $rows 1]
        via_stack m2 m3 [list [lindex $via 0] [lindex $rows 0] [lindex $via 2] [lindex $rows 1]] {m2 m3}
    }
    set ref [rect metal3 $left [lindex $bus_a 0] $right [lindex $bus_a 1]]
    set out [rect metal3 $left [lindex $bus_b 0] $right [lindex $bus_b 1]]

    pin ref met3 $ref
    pin out met3 $out
    pin g met1 [dict get $row straps near]
    pin s met1 [dict get $row source]
    pin b met1 [dict get $row body] [dict get {nfet ground pfet power} $type]
}

# The dummies' gates and outer sides are on the source; their inner side is
# the end column, which belongs to the reference when both pair counts are odd
proc mirror::netlist {cell values} {
    set model [netlist::fet_model [dict get $values type]]
    set width [dict get $values width]
    set length [netlist::number [dict get $values length]]
    set unit [dict get $values unit]
    set ratio [dict get $values ratio]
    set inner [expr {[row::first $unit [expr {$unit * $ratio}]] eq "drain" ? "ref" : "s"}]
    set lines [list ".subckt $cell ref out g s b"]
    foreach {name drain fingers} [list XREF ref [expr {2 * $unit}] XOUT out [expr {2 * $unit * $ratio}]] {
        lappend lines "$name $drain g s b $model W=[netlist::number [expr {$width * $fingers}]] L=$length nf=$fingers"
    }
    foreach index {1 2} {
        lappend lines "XD$index $inner s s b $model W=[netlist::number $width] L=$length nf=1"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}
