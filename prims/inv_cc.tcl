# Common-centroid inverter pair: inverters A and B interleaved in one nfet row
# and one pfet row, with a dummy finger at each row end.
#
# Bottom to top: p-tap strip, sn bus, nfet row, the nfet gate straps (A near
# the fingers, B beyond), the outa and outb buses on m3, the pfet gate straps
# (A beyond, B near), pfet row, sp bus, n-tap strip. Each drain column rises
# on m2 from the nfet row to the pfet row and drops to its bus through via2.
# A and B swap near and far between the rows, so each inverter has one short
# and one long gate and drain path.

source [file join [file dirname [file normalize [info script]]] row.tcl]

namespace eval inv_cc {
    namespace path ::draw
}

proc inv_cc::draw {values} {
    set length [dict get $values length]
    set bus [dict get $values bus]
    set width_n [dict get $values width_n]
    set width_p [dict get $values width_p]
    set pairs_a [dict get $values pairs_a]
    set pairs_b [dict get $values pairs_b]
    set fingers [row::order $pairs_a $pairs_b]
    set first [row::first $pairs_a $pairs_b]
    lassign [row::pitch $length $first] pitch to_gate

    row::frame 0.0 1.0
    set nrow [row::draw nfet $width_n $length $pitch $to_gate $fingers $first {near a far b} $bus]
    set top [dict get [row::heights nfet $width_n $bus] top]

    # output buses, outa nearer the nfet row
    set bus_a [list $top [expr {$top + $bus}]]
    set bus_b [list [expr {$top + $bus + [rule met3.2]}] [expr {$top + 2 * $bus + [rule met3.2]}]]

    row::frame [expr {[lindex $bus_b 1] + [dict get [row::heights pfet $width_p $bus] top]}] -1.0
    set prow [row::draw pfet $width_p $length $pitch $to_gate $fingers $first {near b far a} $bus]

    # drain columns on m2 from row to row, each dropped to its bus
    set columns [dict get $nrow drains]
    set left [expr {[lindex $columns 0 2 0]}]
    set right [expr {[lindex $columns end 2 2]}]
    foreach n $columns p [dict get $prow drains] {
        lassign $n owner centre via_n
        lassign $p owner_p centre_p via_p
        if {$owner ne $owner_p || abs($centre - $centre_p) > 1e-6} {
            error "drain columns of the two rows do not line up"
        }
        rect metal2 [lindex $via_n 0] [lindex $via_n 1] [lindex $via_n 2] [lindex $via_p 3]
        set rows [expr {$owner eq "a" ? $bus_a : $bus_b}]
        via_stack m2 m3 [list [lindex $via_n 0] [lindex $rows 0] [lindex $via_n 2] [lindex $rows 1]] {m2 m3}
    }
    set out_a [rect metal3 $left [lindex $bus_a 0] $right [lindex $bus_a 1]]
    set out_b [rect metal3 $left [lindex $bus_b 0] $right [lindex $bus_b 1]]

    pin ina_n met1 [dict get $nrow straps near]
    pin inb_n met1 [dict get $nrow straps far]
    pin ina_p met1 [dict get $prow straps far]
    pin inb_p met1 [dict get $prow straps near]
    pin outa met3 $out_a
    pin outb met3 $out_b
    pin sn met1 [dict get $nrow source]
    pin sp met1 [dict get $prow source]
    pin vss met1 [dict get $nrow body] ground
    pin vdd met1 [dict get $prow body] power
}

# Inverters A and B share the source pins. The dummy at each row end has its
# gate and outer side on the row's source; its inner side is the end column,
# which belongs to inverter A when both pair counts are odd.
proc inv_cc::netlist {cell values} {
    set length [netlist::number [dict get $values length]]
    set pairs(a) [dict get $values pairs_a]
    set pairs(b) [dict get $values pairs_b]
    set end_net [expr {[row::first $pairs(a) $pairs(b)] eq "drain" ? "outa" : ""}]
    set lines [list ".subckt $cell ina_n ina_p outa inb_n inb_p outb sn sp vss vdd"]
    foreach {type row source body} {nfet n sn vss pfet p sp vdd} {
        set width [dict get $values width_$row]
        set model [netlist::fet_model $type]
        set prefix [string toupper [string index $type 0]]
        foreach side {a b} {
            set fingers [expr {2 * $pairs($side)}]
            set total [netlist::number [expr {$width * $fingers}]]
            lappend lines "XM$prefix[string toupper $side] out$side in${side}_$row $source $body $model W=$total L=$length nf=$fingers"
        }
        set inner [expr {$end_net eq "" ? $source : $end_net}]
        foreach index {1 2} {
            lappend lines "XD$prefix$index $inner $source $source $body $model W=[netlist::number $width] L=$length nf=1"
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}
