# Series power-down switch: a row of gate fingers over one diffusion, sources
# and drains alternating from the left, with its tap strip below.
#
# Top to bottom: drain bus (m1), gate pad (m1) over the gate bus (poly and li),
# the fingers, the source bus (m1), the tap strip (body, m1). Source and drain
# columns rise on m1 from li, so the two buses never cross.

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

    # gate fingers and gate bus
    set gate_bottom [expr {-[rule poly.8]}]
    set li_top [expr {$width - [rule licon.5a] + [rule li.5]}]
    set to_diff [rule [dict get {nfet licon.14 pfet licon.9+psdm.5a} $type]]
    set pc_bottom [expr {max($width + $to_diff, $li_top + [rule li.3])}]
    set pc_top [expr {$pc_bottom + $cut}]
    set poly_bottom [expr {$pc_bottom - [rule licon.8]}]
    set poly_top [expr {$pc_top + [rule licon.8]}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$end + $cut + $to_gate + $finger * $pitch}]
        rect poly $left $gate_bottom [expr {$left + $length}] $poly_top
    }
    set pc_left [expr {$end + $cut + $to_gate}]
    set pc_right [expr {$pc_left + ($fingers - 1) * $pitch + $length}]
    set short [expr {$cut + 2 * [rule licon.8a] - ($pc_right - $pc_left)}]
    if {$short > 0} {
        set pc_left [expr {$pc_left - $short / 2.0}]
        set pc_right [expr {$pc_right + $short / 2.0}]
    }
    rect poly $pc_left $poly_bottom $pc_right $poly_top
    set gate_li [licon pc [list [expr {$pc_left + [rule licon.8a]}] $pc_bottom [expr {$pc_right - [rule licon.8a]}] $pc_top] x]

    # gate pad over the first column, clear of the second column's metal
    set first [lindex $columns 0]
    rect locali [expr {[lindex $first 0] - [rule li.5]}] $pc_bottom [lindex $gate_li 2] $pc_top
    lassign [mcon [list [lindex $first 0] $pc_bottom [lindex $first 2] $pc_top] x] x1 y1 x2 y2
    set y2 [ongrid_up [expr {max($y2, $y1 + [rule met1.6] / ($x2 - $x1))}]]
    set pad [rect metal1 $x1 $y1 $x2 $y2]

    # metal columns, sources down to their bus and drains up to theirs
    set column_bottom [expr {[rule licon.5a] - [rule met1.5]}]
    set source_top [expr {$column_bottom - [rule met1.2]}]
    set source_bottom [expr {$source_top - $bus}]
    set drain_bottom [expr {[lindex $pad 3] + [rule met1.2]}]
    set drain_top [expr {$drain_bottom + $bus}]
    set sources {}
    set drains {}
    set index 0
    foreach area $columns {
        lassign [mcon $area y] x1 y1 x2 y2
        if {$index % 2 == 0} {
            rect metal1 $x1 $source_bottom $x2 $y2
            lappend sources $x1 $x2
        } else {
            rect metal1 $x1 $y1 $x2 $drain_top
            lappend drains $x1 $x2
        }
        incr index
    }
    set source_bus [rect metal1 [lindex $sources 0] $source_bottom [lindex $sources end] $source_top]
    set drain_bus [rect metal1 [lindex $drains 0] $drain_bottom [lindex $drains end] $drain_top]

    # tap strip, below the source bus and a diffusion spacing from the fingers
    set tap_height [expr {2 * [rule licon.5c] + $cut}]
    set tap_m1_rise [expr {[rule licon.5c] + $cut + [rule met1.4]}]
    set tap_bottom [expr {min($source_bottom - [rule met1.2] - $tap_m1_rise, -[rule difftap.3] - $tap_height)}]
    set strip [tap_strip $tap 0 $diff_right $tap_bottom]

    if {$type eq "pfet"} {
        set well [rule difftap.8]
        rect nwell [expr {-$well}] [expr {$tap_bottom - [rule difftap.10]}] [expr {$diff_right + $well}] [expr {$width + $well}]
    }

    pin d met1 $drain_bus
    pin g met1 $pad
    pin s met1 $source_bus
    pin b met1 [dict get $strip m1] [dict get {nfet ground pfet power} $type]
}
