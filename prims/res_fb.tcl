# Feedback and bias resistor: a res_high_po serpentine over a p-tap strip

namespace eval res_fb {
    namespace path ::draw
}

# The kit's l runs 0.08 um into each head, to the edge of the contact, so the
# drawn body is shorter than the model's l by twice that. Magic's extraction
# adds the same back.
proc res_fb::body {length} {
    return [ongrid [expr {$length - 0.16}]]
}

proc res_fb::model {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

proc res_fb::draw {values} {
    set width [dict get $values width]
    set segments [dict get $values segments]
    set body [body [dict get $values length]]
    set head [rule licon.1c+li.5]
    set pitch [expr {$width + [rule poly.9]}]

    # segments and heads
    set bottoms {}
    set tops {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        set left [expr {$segment * $pitch}]
        set right [expr {$left + $width}]
        rect xhrpoly $left 0 $right $body
        lappend bottoms [rect xpc $left [expr {-$head}] $right 0]
        lappend tops [rect xpc $left $body $right [expr {$body + $head}]]
    }

    # joins, first at the top
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set heads [expr {$segment % 2 ? $bottoms : $tops}]
        lassign [lindex $heads $segment] x1 y1 x2 y2
        rect locali $x2 $y1 [lindex $heads $segment+1 0] $y2
    }

    # free ends out to metal 1 beyond their heads; an mcon over a head would
    # hide it from extraction, which then finds no resistor
    set pad [rule ct.1]
    lassign [lindex $bottoms 0] x1 y1 x2 y2
    set a [mcon [list $x1 [expr {$y1 - $pad}] $x2 $y1] y]
    if {$segments % 2} {
        lassign [lindex $tops end] x1 y1 x2 y2
        set b [mcon [list $x1 $y2 $x2 [expr {$y2 + $pad}]] y]
    } else {
        lassign [lindex $bottoms end] x1 y1 x2 y2
        set b [mcon [list $x1 [expr {$y1 - $pad}] $x2 $y1] y]
    }

    # tap strip
    set span [expr {($segments - 1) * $pitch + $width}]
    set least [expr {[rule met1.6] / ([rule licon.1] + 2 * [rule met1.4]) + 2 * [rule licon.7]}]
    set tap_length [ongrid_up [expr {max($span, $least)}]]
    set tap_left [ongrid [expr {($span - $tap_length) / 2.0}]]
    set tap_height [expr {2 * [rule licon.5c] + [rule licon.1]}]
    set clear [expr {max([rule poly.9],
                         $pad + [rule met1.5] + [rule met1.2] + [rule met1.4] - [rule licon.5c],
                         $pad + [rule li.3] - [rule licon.5c])}]
    set tap_bottom [expr {-$head - $clear - $tap_height}]
    set strip [tap_strip ptap $tap_left [expr {$tap_left + $tap_length}] $tap_bottom]

    # pins
    pin a met1 $a
    pin b met1 $b
    pin sub met1 [dict get $strip m1] ground
}

proc res_fb::netlist {cell values} {
    set segments [dict get $values segments]
    set model [model [dict get $values width]]
    set length [netlist::number [dict get $values length]]
    set lines [list ".subckt $cell a b sub"]
    for {set segment 1} {$segment <= $segments} {incr segment} {
        set from [expr {$segment == 1 ? "a" : "n[expr {$segment - 1}]"}]
        set to [expr {$segment == $segments ? "b" : "n$segment"}]
        lappend lines "XR$segment $from $to sub $model l=$length"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}
