# A row of gate fingers of two interleaved devices, a and b: common-centroid
# order, a dummy at each end, sources down to a bus and a tap strip, drains up
# through via1 to m2, and gate straps above the fingers. A row is drawn in its
# own coordinates, which the frame maps into the cell, mirrored or not.

namespace eval row {
    namespace path ::draw

    # y of the row's coordinates maps to origin + sign * y
    variable origin 0.0
    variable sign 1.0
}

# Finger order of a row, one letter a finger, mirror-symmetric about the row
# centre. Fingers come in pairs around a shared drain. When both pair counts
# are odd, no symmetric order of whole pairs exists, so device a takes the two
# end fingers, each with a drain of its own.
proc row::order {pairs_a pairs_b} {
    set units(a) $pairs_a
    set units(b) $pairs_b
    set ends ""
    if {$pairs_a % 2 && $pairs_b % 2} {
        set ends a
        incr units(a) -1
    }
    set centre ""
    foreach side {a b} {
        if {$units($side) % 2} {
            set centre $side
        }
        set half($side) [expr {$units($side) / 2}]
        set placed($side) 0
    }

    set left {}
    for {set index 0} {$index < $half(a) + $half(b)} {incr index} {
        if {$half(b) == 0 || ($half(a) > 0
                && ($placed(a) + 0.5) / $half(a) <= ($placed(b) + 0.5) / $half(b))} {
            set side a
        } else {
            set side b
        }
        lappend left $side
        incr placed($side)
    }
    set fingers $ends
    foreach side [concat $left $centre [lreverse $left]] {
        lappend fingers $side $side
    }
    lappend fingers {*}$ends
    return $fingers
}

# Row coordinates to cell coordinates
proc row::at {rect} {
    variable origin
    variable sign
    lassign $rect x1 y1 x2 y2
    set y1 [expr {$origin + $sign * $y1}]
    set y2 [expr {$origin + $sign * $y2}]
    return [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

proc row::paint {layer rect} {
    return [rect $layer {*}[at $rect]]
}

# Heights of a row's features above its diffusion's source edge
proc row::heights {type width bus} {
    set cut [rule licon.1]
    set to_diff [rule [dict get {nfet licon.14 pfet licon.9+psdm.5a} $type]]
    set column_top [expr {$width - [rule licon.5a] + [rule met1.5]}]
    set near [strap_bottom $type $width]
    set far [expr {$near + $cut + 2 * [rule met1.4] + [rule met1.2]}]
    set column_bottom [expr {[rule licon.5a] - [rule met1.5]}]
    set source_top [expr {$column_bottom - [rule met1.2]}]
    return [dict create column_top $column_top near $near far $far \
                near_top [expr {$near + $cut + [rule met1.4]}] top [expr {$far + $cut + [rule met1.4]}] \
                source_top $source_top source_bottom [expr {$source_top - $bus}] to_diff $to_diff]
}

# One row in its own coordinates: y = 0 on the source edge of the diffusion,
# rising towards the drains. Straps maps a level (near or far) to the devices
# whose fingers end in that strap. Returns the cell-coordinate rectangles of
# the drain vias, straps, source bus and body strip.
proc row::draw {type width length pitch to_gate fingers first straps bus} {
    set diff [dict get {nfet ndiff pfet pdiff} $type]
    set contact [dict get {nfet ndc pfet pdc} $type]
    set tap [dict get {nfet ptap pfet ntap} $type]
    set cut [rule licon.1]
    set end [rule licon.5c]
    set level [heights $type $width $bus]
    set all [concat dummy $fingers dummy]
    set count [llength $all]
    set diff_right [expr {2 * $end + $cut + $count * $pitch}]
    paint $diff [list 0 0 $diff_right $width]

    # columns: source on both sides of a dummy, then alternating from the
    # first active column, which is a drain when the row has end fingers
    set drain_via [expr {[via_tile via2] + 2 * [lindex [via_inset via2] 0]}]
    set drains {}
    set sources {}
    for {set column 0} {$column <= $count} {incr column} {
        set left [expr {$end + $column * $pitch}]
        set area [list $left [rule licon.5a] [expr {$left + $cut}] [expr {$width - [rule licon.5a]}]]
        licon $contact [at $area] y
        set metal [enclose $area [rule met1.4] [rule met1.5] y]
        mcon [at $area] y
        if {$column == 0 || $column == $count} {
            set kind source
        } elseif {($column - 1) % 2 == 0} {
            set kind $first
        } else {
            set kind [expr {$first eq "source" ? "drain" : "source"}]
        }
        set centre [expr {$left + $cut / 2.0}]
        if {$kind eq "source"} {
            paint metal1 [list [lindex $metal 0] [dict get $level source_bottom] [lindex $metal 2] [lindex $metal 3]]
            lappend sources [lindex $metal 0] [lindex $metal 2]
            continue
        }
        set owners [lsearch -all -inline -not [lrange $all [expr {$column - 1}] $column] dummy]
        if {[llength [lsort -unique $owners]] != 1} {
            error "drain column $column lies between fingers of different inverters"
        }
        set owner [lindex $owners 0]
        set top [dict get $level column_top]
        set via [at [list [expr {$centre - $drain_via / 2.0}] [expr {$top - $drain_via}] \
                         [expr {$centre + $drain_via / 2.0}] $top]]
        via_stack m1 m2 $via {m1 m2}
        lappend drains [list $owner $centre $via]
    }
    paint metal1 [list [lindex $sources 0] [dict get $level source_bottom] [lindex $sources end] [dict get $level source_top]]

    # gate fingers, dummies contacted down to the source bus
    set head_top [expr {min([dict get $level source_top] - [rule met1.5],
                            -[dict get $level to_diff],
                            [rule licon.5a] - 2 * [rule li.5] - [rule li.3])}]
    set head [list [expr {$head_top - $cut}] $head_top]
    set runs [dict create]
    dict for {strap owners} $straps {
        dict set runs $strap {}
        foreach owner $owners {
            set level_of($owner) $strap
        }
    }
    set bar(near) [expr {[dict get $level near] + $cut + [rule licon.8]}]
    set bar(far) [expr {[dict get $level far] + $cut + [rule licon.8]}]
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$end + $cut + $to_gate + $index * $pitch}]
        set right [expr {$left + $length}]
        set owner [lindex $all $index]
        if {$owner eq "dummy"} {
            set centre [expr {($left + $right) / 2.0}]
            set area [list [expr {$centre - $cut / 2.0}] [lindex $head 0] [expr {$centre + $cut / 2.0}] [lindex $head 1]]
            set poly [enclose $area [rule licon.8] [rule licon.8a] y]
            paint poly [list [expr {min($left, [lindex $poly 0])}] [lindex $poly 1] \
                            [expr {max($right, [lindex $poly 2])}] [lindex $poly 3]]
            paint poly [list $left [lindex $poly 1] $right [expr {$width + [rule poly.8]}]]
            licon pc [at $area] y
            mcon [at $area] y
            continue
        }
        set strap $level_of($owner)
        paint poly [list $left [expr {-[rule poly.8]}] $right $bar($strap)]
        set previous [lindex [dict get $runs $strap] end]
        set neighbour [lindex $all [expr {$index - 1}]]
        if {$previous ne "" && [info exists level_of($neighbour)] && $level_of($neighbour) eq $strap} {
            dict set runs $strap [lreplace [dict get $runs $strap] end end [list [lindex $previous 0] $right]]
        } else {
            dict lappend runs $strap [list $left $right]
        }
    }

    # gate straps, all over the same span
    set least [expr {$cut + 2 * [rule licon.8a]}]
    set span_left Inf
    set span_right -Inf
    dict for {strap list} $runs {
        foreach run $list {
            lassign $run left right
            set short [expr {max(0.0, $least - ($right - $left)) / 2.0}]
            set span_left [expr {min($span_left, $left - $short)}]
            set span_right [expr {max($span_right, $right + $short)}]
        }
    }
    set rectangles {}
    dict for {strap list} $runs {
        set height [dict get $level $strap]
        set band [at [list $span_left $height $span_right [expr {$height + $cut}]]]
        dict set rectangles $strap [gate_strap $list $band]
    }

    # tap strip beyond the source bus
    set tap_height [expr {2 * [rule licon.5c] + $cut}]
    set tap_rise [expr {[rule licon.5c] + $cut + [rule met1.4]}]
    set tap_bottom [expr {min([dict get $level source_bottom] - [rule met1.2] - $tap_rise,
                              [lindex $head 0] - [rule licon.9+psdm.5a] - $tap_height,
                              -[rule difftap.3] - $tap_height)}]
    set tap_rect [at [list 0 $tap_bottom $diff_right [expr {$tap_bottom + $tap_height}]]]
    set strip [tap_strip $tap 0 $diff_right [lindex $tap_rect 1]]

    if {$type eq "pfet"} {
        set well [rule difftap.8]
        paint nwell [list [expr {-$well}] [expr {$tap_bottom - [rule difftap.10]}] \
                         [expr {$diff_right + $well}] [expr {$width + $well}]]
    }

    return [dict create drains $drains straps $rectangles \
                source [at [list [lindex $sources 0] [dict get $level source_bottom] \
                                 [lindex $sources end] [dict get $level source_top]]] \
                body [dict get $strip m1]]
}

# Finger pitch and contact-to-gate space, widened where a lone end finger's
# contact bar needs room
proc row::pitch {length first} {
    set cut [rule licon.1]
    set to_gate [rule licon.11]
    if {$first eq "drain"} {
        set bar [expr {max($length, $cut + 2 * [rule licon.8a])}]
        set needed [expr {[rule poly.2] + ($bar + $length) / 2.0}]
        set to_gate [expr {max($to_gate, [ongrid_up [expr {($needed - $length - $cut) / 2.0}]])}]
    }
    return [list [expr {$length + $cut + 2 * $to_gate}] $to_gate]
}

# The first active column is a drain when both pair counts are odd
proc row::first {pairs_a pairs_b} {
    return [expr {$pairs_a % 2 && $pairs_b % 2 ? "drain" : "source"}]
}

proc row::frame {origin sign} {
    set ::row::origin $origin
    set ::row::sign $sign
}
