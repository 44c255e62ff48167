# Drawing procedures shared by the primitive generators. They run inside Magic
# with the sky130A technology loaded, take lengths in um and round them onto the
# 5 nm grid. A rectangle is a list {x1 y1 x2 y2}.

namespace eval draw {}

# Magic's commands fail when called from inside a namespace, so every one of
# them goes through here
proc draw::magic {args} {
    namespace eval :: $args
}

proc draw::um {value} {
    return [format %.3fum [ongrid $value]]
}

proc draw::select {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    magic box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    select $x1 $y1 $x2 $y2
    magic paint $layer
    return [list $x1 $y1 $x2 $y2]
}

proc draw::grow {rect dx {dy ""}} {
    if {$dy eq ""} {set dy $dx}
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc draw::width {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc draw::height {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# The longer axis of a rectangle, x where the sides are equal
proc draw::long_axis {rect} {
    return [expr {[width $rect] >= [height $rect] - 1e-9 ? "x" : "y"}]
}

# Grow a rectangle by all on every side and by along on the two ends of the
# axis given (default its longer one), which is how the kit states its "in one
# direction" enclosures
proc draw::enclose {rect all along {axis ""}} {
    if {$axis eq ""} {
        set axis [long_axis $rect]
    }
    if {$axis eq "x"} {
        return [grow $rect $along $all]
    }
    return [grow $rect $all $along]
}

# Contact arrays

# A diffusion, tap or poly contact: Magic fills the area with 0.17 um licon cuts
# on output. The local interconnect is carried past the contact by li.5 along
# the longer axis, or along the axis given.
proc draw::licon {type rect {axis ""}} {
    if {[width $rect] < [rule licon.1] - 1e-9 || [height $rect] < [rule licon.1] - 1e-9} {
        error "contact $type $rect is narrower than licon.1"
    }
    if {$axis eq ""} {
        set axis [long_axis $rect]
    }
    rect $type {*}$rect
    set over [rule li.5]
    if {$axis eq "x"} {
        set li [grow $rect $over 0]
    } else {
        set li [grow $rect 0 $over]
    }
    rect locali {*}$li
    return $li
}

# Local interconnect to metal 1 over the area given, with met1.4 and met1.5
# enclosures, the latter along the axis given. Returns the metal 1 rectangle.
proc draw::mcon {rect {axis ""}} {
    if {[width $rect] < [rule ct.1] - 1e-9 || [height $rect] < [rule ct.1] - 1e-9} {
        error "mcon area $rect is narrower than ct.1"
    }
    rect locali {*}$rect
    rect mcon {*}$rect
    set m1 [enclose $rect [rule met1.4] [rule met1.5] $axis]
    rect metal1 {*}$m1
    return $m1
}

# Via stacks

# Magic draws via1 to via3 as the lower metal's enclosure around the cut, so
# each via tile is the metal area less the extra enclosure that the upper metal
# and the one-direction rule of the lower metal still need.
proc draw::via_inset {via} {
    switch -- $via {
        via1 {return [list 0.0 [expr {[rule via.5a] - [rule via.4a]}]]}
        via2 {return [list [expr {[rule met3.4] - [rule via2.4]}] [expr {[rule via2.4a] - [rule via2.4]}]]}
        via3 {return [list [expr {[rule met4.3] - [rule via3.4]}] [expr {[rule via3.5] - [rule via3.4]}]]}
    }
    error "no via named $via"
}

proc draw::via_tile {via} {
    switch -- $via {
        via1 {return [expr {[rule via.1a] + 2 * [rule via.4a]}]}
        via2 {return [expr {[rule via2.1a] + 2 * [rule via2.4]}]}
        via3 {return [expr {[rule via3.1] + 2 * [rule via3.4]}]}
    }
    error "no via named $via"
}

# Connect the metal layers from one to another through the area given, which
# every metal of the stack covers whole. Layers are li, m1, m2, m3, m4. The
# least area is checked on every layer except those listed as joined, which
# the caller continues beyond the area.
proc draw::via_stack {from to rect {joined {}}} {
    set layers {li m1 m2 m3 m4}
    set paint {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        error "no via stack from $from to $to"
    }
    set least_area {li li.6 m1 met1.6 m2 met2.6 m3 met3.6 m4 met4.4a}
    for {set index $first} {$index <= $last} {incr index} {
        set layer [lindex $layers $index]
        if {$layer ni $joined && [width $rect] * [height $rect] < [rule [dict get $least_area $layer]] - 1e-9} {
            error "via stack area $rect is below the least area of $layer"
        }
        rect [dict get $paint $layer] {*}$rect
    }
    for {set index $first} {$index < $last} {incr index} {
        if {[lindex $layers $index] eq "li"} {
            set cut [enclose $rect [expr {-[rule met1.4]}] [expr {-[rule met1.5]}]]
            if {[width $cut] < [rule ct.1] - 1e-9 || [height $cut] < [rule ct.1] - 1e-9} {
                error "via stack area $rect is too small for an mcon"
            }
            rect mcon {*}$cut
            continue
        }
        set via "via$index"
        lassign [via_inset $via] all along
        set tile [enclose $rect [expr {-$all}] [expr {-$along}]]
        if {[width $tile] < [via_tile $via] - 1e-9 || [height $tile] < [via_tile $via] - 1e-9} {
            error "via stack area $rect is too small for $via"
        }
        rect $via {*}$tile
    }
    return $rect
}

# Gate straps

# The lowest contact band of a gate strap above a diffusion of the width given,
# a poly-contact spacing from the diffusion and clear of its contact columns'
# local interconnect and metal 1
proc draw::strap_bottom {type width} {
    set to_diff [rule [dict get {nfet licon.14 pfet licon.9+psdm.5a} $type]]
    set column_top [expr {$width - [rule licon.5a] + [rule met1.5]}]
    return [expr {max($width + $to_diff,
                      $width - [rule licon.5a] + [rule li.5] + [rule li.3],
                      $column_top + [rule met1.2] + [rule met1.4])}]
}

# A gate bus: one poly bar over each run of fingers given as {left right},
# each contacted along its length, joined and strapped on metal 1 with mcon
# over the whole band. The band is the contact row {x1 y1 x2 y2}, one licon
# tall; the strap covers it from x1 to x2. Returns the metal 1 rectangle.
proc draw::gate_strap {runs band} {
    set cut [rule licon.1]
    set least [expr {$cut + 2 * [rule licon.8a]}]
    lassign $band x1 y1 x2 y2
    if {abs($y2 - $y1 - $cut) > 1e-6} {
        error "gate strap band $band is not one licon tall"
    }
    foreach run $runs {
        lassign $run left right
        set short [expr {$least - ($right - $left)}]
        if {$short > 0} {
            set left [expr {$left - $short / 2.0}]
            set right [expr {$right + $short / 2.0}]
        }
        rect poly $left [expr {$y1 - [rule licon.8]}] $right [expr {$y2 + [rule licon.8]}]
        set contact [list [expr {$left + [rule licon.8a]}] $y1 [expr {$right - [rule licon.8a]}] $y2]
        if {[lindex $contact 0] - [rule li.5] < $x1 - 1e-9 || [lindex $contact 2] + [rule li.5] > $x2 + 1e-9} {
            error "gate strap band $band does not cover the contact of run $run"
        }
        licon pc $contact x
    }
    return [mcon $band x]
}

# Labels and pins

# Pin layers declared by the parameter file, set by prims/build.tcl
namespace eval draw {
    variable declared_pins {}
    variable drawn_pins {}
}

# A port of the cell: a label on the layer given, over the rectangle, made a
# port so that extraction, LEF and GDS carry it as a pin. The layer must be
# the one the parameter file declares for the pin.
proc draw::pin {name layer rect {use signal}} {
    variable declared_pins
    if {![dict exists $declared_pins $name]} {
        error "pin $name is not declared in the parameter file"
    }
    if {[dict get $declared_pins $name] ne $layer} {
        error "pin $name is drawn on $layer but declared on [dict get $declared_pins $name]"
    }
    variable drawn_pins
    lappend drawn_pins $name
    set magic_layer [dict get {li locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 met5 metal5} $layer]
    select {*}$rect
    magic label $name center $magic_layer
    magic port make
    magic port class inout
    magic port use $use
}

# Tap strips

# A horizontal tap strip from x1 to x2 with its bottom edge at y, contacted
# along its length up to metal 1. Kind ptap gives a p+ substrate tap, ntap an
# n+ well tap. Returns a dict with the tap and metal 1 rectangles.
proc draw::tap_strip {kind x1 x2 y} {
    set diff [dict get {ptap psd ntap nsd} $kind]
    set contact [dict get {ptap psc ntap nsc} $kind]
    set side [rule licon.5c]
    set tap [list $x1 $y $x2 [expr {$y + 2 * $side + [rule licon.1]}]]
    rect $diff {*}$tap
    set cut [grow $tap [expr {-[rule licon.7]}] [expr {-$side}]]
    set li [licon $contact $cut x]
    set m1 [mcon [grow $li [expr {-[rule met1.5] - [rule li.5]}] 0] x]
    return [dict create tap $tap li $li m1 $m1]
}

# A closed tap ring of the width given around an inner area {x1 y1 x2 y2},
# with tap, local interconnect and metal 1 each one closed loop, contacted
# along every side. Kind ptap gives a p+ substrate ring, ntap an n+ well ring.
# The side contact rows stop short of the corners, where the top and bottom
# rows run through. Returns the metal 1 rectangles of the four sides, bottom,
# top, left and right.
proc draw::tap_ring {kind inner width} {
    set diff [dict get {ptap psd ntap nsd} $kind]
    set contact [dict get {ptap psc ntap nsc} $kind]
    lassign $inner x1 y1 x2 y2
    lassign [grow $inner $width] ox1 oy1 ox2 oy2
    set sides [list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
                   [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]]
    foreach side $sides {
        rect $diff {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # contact rows, top and bottom over the full length
    set edge [rule licon.5c]
    set end [rule licon.7]
    foreach side [lrange $sides 0 1] {
        lassign $side a b c d
        rect $contact [expr {$a + $end}] [expr {$b + $edge}] [expr {$c - $end}] [expr {$d - $edge}]
        rect mcon [expr {$a + [rule met1.5]}] [expr {$b + [rule met1.4]}] \
            [expr {$c - [rule met1.5]}] [expr {$d - [rule met1.4]}]
    }
    set clear [expr {max([rule licon.2] - $edge, [rule ct.2] - [rule met1.4]) + $end}]
    foreach side [lrange $sides 2 3] {
        lassign $side a b c d
        if {$d - $b - 2 * $clear < [rule licon.1]} {
            continue
        }
        rect $contact [expr {$a + $edge}] [expr {$b + $clear}] [expr {$c - $edge}] [expr {$d - $clear}]
        rect mcon [expr {$a + [rule met1.4]}] [expr {$b + $clear}] [expr {$c - [rule met1.4]}] [expr {$d - $clear}]
    }
    return $sides
}

proc draw::check_pins_drawn {} {
    variable declared_pins
    variable drawn_pins
    foreach name [dict keys $declared_pins] {
        if {$name ni $drawn_pins} {
            error "pin $name is declared in the parameter file but not drawn"
        }
    }
}
