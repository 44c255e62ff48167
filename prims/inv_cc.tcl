# Common-centroid inverter pair: inverters A and B interleaved in one nfet row
# and one pfet row, with a dummy finger at each row end.
#
# Bottom to top: p-tap strip, sn bus, nfet row, the nfet gate straps (A near
# the fingers, B beyond), the outa and outb buses on m3, the pfet gate straps
# (A beyond, B near), pfet row, sp bus, n-tap strip. Each drain column rises
# on m2 from the nfet row to the pfet row and drops to its bus through via2.
# A and B swap near and far between the rows, so each inverter has one short
# and one long gate and drain path.

namespace eval inv_cc {
    namespace path ::draw

    # y of the current row's coordinates maps to origin + sign * y
    variable origin 0.0
    variable sign 1.0
}

# Finger order of a row, one letter a finger, mirror-symmetric about the row
# centre. Fingers come in pairs around a shared drain. When both pair counts
# are odd, no symmetric order of whole pairs exists, so inverter A takes the
# two end fingers, each with a drain of its own.
proc inv_cc::order {pairs_a pairs_b} {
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
proc inv_cc::at {rect} {
    variable origin
    variable sign
    lassign $rect x1 y1 x2 y2
    set y1 [expr {$origin + $sign * $y1}]
    set y2 [expr {$origin + $sign * $y2}]
    return [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

proc inv_cc::paint {layer rect} {
    return [rect $layer {*}[at $rect]]
}

# Heights of a row's features above its diffusion's source edge
proc inv_cc::heights {type width bus} {
    set cut [rule licon.1]
    set to_diff [rule [dict get {nfet licon.14 pfet licon.9+psdm.5a} $type]]
    set column_top [expr {$width - [rule licon.5a] + [rule met1.5]}]
    set near [strap_bottom $type $width]
    set far [expr {$near + $cut + 2 * [rule met1.4] + [rule met1.2]}]
    set column_bottom [expr {[rule licon.5a] - [rule met1.5]}]
    set source_top [expr {$column_bottom - [rule met1.2]}]
    return [dict create column_top $column_top near $near far $far \
                top [expr {$far + $cut + [rule met1.4]}] \
                source_top $source_top source_bottom [expr {$source_top - $bus}] to_diff $to_diff]
}

# One row in its own coordinates: y = 0 on the source edge of the diffusion,
# rising towards the drains. Returns the cell-coordinate rectangles of the
# parts the pair joins up.
proc inv_cc::row {type width length pitch to_gate fingers first near bus} {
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
    set runs [dict create a {} b {}]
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
        set reach [expr {$owner eq $near ? $bar(near) : $bar(far)}]
        paint poly [list $left [expr {-[rule poly.8]}] $right $reach]
        set previous [lindex [dict get $runs $owner] end]
        if {$previous ne "" && [lindex $all [expr {$index - 1}]] eq $owner} {
            dict set runs $owner [lreplace [dict get $runs $owner] end end [list [lindex $previous 0] $right]]
        } else {
            dict lappend runs $owner [list $left $right]
        }
    }

    # gate straps, both over the same span
    set least [expr {$cut + 2 * [rule licon.8a]}]
    set span_left Inf
    set span_right -Inf
    dict for {owner list} $runs {
        foreach run $list {
            lassign $run left right
            set short [expr {max(0.0, $least - ($right - $left)) / 2.0}]
            set span_left [expr {min($span_left, $left - $short)}]
            set span_right [expr {max($span_right, $right + $short)}]
        }
    }
    set far_owner [expr {$near eq "a" ? "b" : "a"}]
    foreach {owner height} [list $near [dict get $level near] $far_owner [dict get $level far]] {
        set band [at [list $span_left $height $span_right [expr {$height + $cut}]]]
        set strap($owner) [gate_strap [dict get $runs $owner] $band]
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

    return [dict create drains $drains strap_a $strap(a) strap_b $strap(b) \
                source [at [list [lindex $sources 0] [dict get $level source_bottom] \
                                 [lindex $sources end] [dict get $level source_top]]] \
                body [dict get $strip m1]]
}

proc inv_cc::draw {values} {
    variable origin
    variable sign
    set length [dict get $values length]
    set bus [dict get $values bus]
    set width_n [dict get $values width_n]
    set width_p [dict get $values width_p]
    set pairs_a [dict get $values pairs_a]
    set pairs_b [dict get $values pairs_b]
    set fingers [order $pairs_a $pairs_b]
    set first [expr {$pairs_a % 2 && $pairs_b % 2 ? "drain" : "source"}]

    # finger pitch, widened where a lone end finger's contact bar needs room
    set cut [rule licon.1]
    set to_gate [rule licon.11]
    if {$first eq "drain"} {
        set bar [expr {max($length, $cut + 2 * [rule licon.8a])}]
        set needed [expr {[rule poly.2] + ($bar + $length) / 2.0}]
        set to_gate [expr {max($to_gate, [ongrid_up [expr {($needed - $length - $cut) / 2.0}]])}]
    }
    set pitch [expr {$length + $cut + 2 * $to_gate}]

    set origin 0.0
    set sign 1.0
    set nrow [row nfet $width_n $length $pitch $to_gate $fingers $first a $bus]
    set top [dict get [heights nfet $width_n $bus] top]

    # output buses, outa nearer the nfet row
    set bus_a [list $top [expr {$top + $bus}]]
    set bus_b [list [expr {$top + $bus + [rule met3.2]}] [expr {$top + 2 * $bus + [rule met3.2]}]]

    set origin [expr {[lindex $bus_b 1] + [dict get [heights pfet $width_p $bus] top]}]
    set sign -1.0
    set prow [row pfet $width_p $length $pitch $to_gate $fingers $first b $bus]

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

    pin ina_n met1 [dict get $nrow strap_a]
    pin inb_n met1 [dict get $nrow strap_b]
    pin ina_p met1 [dict get $prow strap_a]
    pin inb_p met1 [dict get $prow strap_b]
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
    set end_net [expr {$pairs(a) % 2 && $pairs(b) % 2 ? "outa" : ""}]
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
