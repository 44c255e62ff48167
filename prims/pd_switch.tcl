# Series power-down switch: a row of gate fingers over one diffusion, sources
# and drains alternating from the left, with its tap strip below.
#
# Top to bottom: drain bus (m2), gate strap (poly, li and m1), the fingers, the
# source bus (m1), the tap strip (body, m1). Sources run down on m1 and drains
# rise on m2 over the strap, so no bus crosses another on its own layer.

namespace eval pd_switch {
    namespace path ::draw
}

proc pd_switch::draw {values} {
    set type [dict get $values type]
    set width [dict get $values width]
    set length [dict get $values length]
    set fingers [dict get $values fingers]
    set bus [dict get $values bus]
    set diff [dict get {nfet ndiff pfet pdiff} $type]
    set contact [dict get {nfet ndc pfet pdc} $type]
    set tap [dict get {nfet ptap pfet ntap} $type]

    set cut [rule licon.1]
    set to_gate [rule licon.11]
    set end [rule licon.5c]
    set pitch [expr {$length + $cut + 2 * $to_gate}]

    # source and drain columns
    set diff_right [expr {2 * $end + $cut + $fingers * $pitch}]
    rect $diff 0 0 $diff_right $width
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set left [expr {$end + $column * $pitch}]
        set area [list $left [rule licon.5a] [expr {$left + $cut}] [expr {$width - [rule licon.5a]}]]
        licon $contact $area y
        lappend columns $area
    }

    # gate fingers under one strap
    set band_bottom [strap_bottom $type $width]
    set band_top [expr {$band_bottom + $cut}]
    set run_left [expr {$end + $cut + $to_gate}]
    set run_right [expr {$run_left + ($fingers - 1) * $pitch + $length}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$run_left + $finger * $pitch}]
        rect poly $left [expr {-[rule poly.8]}] [expr {$left + $length}] [expr {$band_top + [rule licon.8]}]
    }
    set short [expr {max(0.0, $cut + 2 * [rule licon.8a] - ($run_right - $run_left)) / 2.0}]
    set band [list [expr {$run_left - $short}] $band_bottom [expr {$run_right + $short}] $band_top]
    set strap [gate_strap [list [list $run_left $run_right]] $band]

    # sources down to their bus on m1, drains up over the strap to theirs on m2
    set column_bottom [expr {[rule licon.5a] - [rule met1.5]}]
    set source_top [expr {$column_bottom - [rule met1.2]}]
    set source_bottom [expr {$source_top - $bus}]
    set drain_bottom [lindex $strap 3]
    set drain_top [expr {$drain_bottom + $bus}]
    set via_width [expr {[via_tile via1] + 2 * [lindex [via_inset via1] 0]}]
    set sources {}
    set drains {}
    set index 0
    foreach area $columns {
        lassign [mcon $area y] x1 y1 x2 y2
        if {$index % 2 == 0} {
            rect metal1 $x1 $source_bottom $x2 $y2
            lappend sources $x1 $x2
        } else {
            set centre [expr {($x1 + $x2) / 2.0}]
            set left [expr {$centre - $via_width / 2.0}]
            set right [expr {$centre + $via_width / 2.0}]
            via_stack m1 m2 [list $left $y1 $right $y2]
            rect metal2 $left $y1 $right $drain_top
            lappend drains $left $right
        }
        incr index
    }
    set source_bus [rect metal1 [lindex $sources 0] $source_bottom [lindex $sources end] $source_top]
    set drain_bus [rect metal2 [lindex $drains 0] $drain_bottom [lindex $drains end] $drain_top]

    # tap strip, below the source bus and a diffusion spacing from the fingers
    set tap_height [expr {2 * [rule licon.5c] + $cut}]
    set tap_m1_rise [expr {[rule licon.5c] + $cut + [rule met1.4]}]
    set tap_bottom [expr {min($source_bottom - [rule met1.2] - $tap_m1_rise, -[rule difftap.3] - $tap_height)}]
    set strip [tap_strip $tap 0 $diff_right $tap_bottom]

    if {$type eq "pfet"} {
        set well [rule difftap.8]
        rect nwell [expr {-$well}] [expr {$tap_bottom - [rule difftap.10]}] [expr {$diff_right + $well}] [expr {$width + $well}]
    }

    pin d met2 $drain_bus
    pin g met1 $strap
    pin s met1 $source_bus
    pin b met1 [dict get $strip m1] [dict get {nfet ground pfet power} $type]
}

proc pd_switch::netlist {cell values} {
    set fingers [dict get $values fingers]
    set total [expr {[dict get $values width] * $fingers}]
    return [join [list \
        ".subckt $cell d g s b" \
        "XM1 d g s b [netlist::fet_model [dict get $values type]] W=[netlist::number $total] L=[netlist::number [dict get $values length]] nf=$fingers" \
        ".ends $cell"] \n]
}
