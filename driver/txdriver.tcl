# The driver's layout: instances of the primitive variants named in
# driver/txdriver.params, placed and wired in Magic. Runs inside Magic with
# prims/rules.tcl and prims/draw.tcl loaded; lengths are in um.

namespace eval txdriver {
    namespace path ::draw
    variable cells {}
    variable placed {}
    variable pins {}
}

# Pin rectangles of a cell in its own coordinates, from its port labels
proc txdriver::read_pins {cell} {
    variable pins
    magic load $cell -silent
    magic select top cell
    set found {}
    set index [magic port first]
    while {$index >= 0} {
        set name [magic port $index name]
        magic findlabel $name
        dict set found $name [lmap value [magic box values] {expr {$value * $::rules::grid}}]
        set index [magic port $index next]
    }
    dict set pins $cell $found
}

# Place an instance with its origin at x y, upright or upside down (v)
proc txdriver::place {instance x y {orient ""}} {
    variable cells
    variable placed
    set cell [dict get $cells $instance]
    magic box 0 0 0 0
    if {$orient eq ""} {
        magic getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        magic getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    magic identify $instance
    dict set placed $instance [list $x $y $orient]
}

# A pin of a placed instance, in the driver's coordinates
proc txdriver::terminal {instance name} {
    variable cells
    variable placed
    variable pins
    set cell [dict get $cells $instance]
    if {![dict exists $pins $cell $name]} {
        error "instance $instance ($cell) has no pin $name"
    }
    lassign [dict get $pins $cell $name] x1 y1 x2 y2
    lassign [dict get $placed $instance] x y orient
    switch -- $orient {
        ""  {return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]}
        v   {return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]}
    }
    error "orientation $orient is not handled"
}

# Coordinates of a pin: left, bottom, right or top
proc txdriver::left {instance name} {return [lindex [terminal $instance $name] 0]}
proc txdriver::bottom {instance name} {return [lindex [terminal $instance $name] 1]}
proc txdriver::right {instance name} {return [lindex [terminal $instance $name] 2]}
proc txdriver::top {instance name} {return [lindex [terminal $instance $name] 3]}

# A net's name on a wire, no port, so that extraction and probes use it
proc txdriver::name {net layer rect} {
    select {*}$rect
    magic label $net center [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $layer]
}

proc txdriver::wire {layer x1 y1 x2 y2} {
    set paint [dict get {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4} $layer]
    rect $paint $x1 $y1 $x2 $y2
}

proc txdriver::draw {instance_cells} {
    variable cells $instance_cells
    dict for {instance cell} $cells {
        read_pins $cell
    }
    magic load txdriver -silent
    magic box 0 0 0 0

    # coupling capacitors, bottom plates on the input
    place ccn 0 0
    place ccp 0 23.6

    # gain stage over its switches, one p-tap ring around both
    set ring_x 24.4
    set ring_y 13.5
    place ringn $ring_x $ring_y
    place gain 26.0 19.6
    place switch1 24.8 15.03
    place switch2 34.0 15.03
    place refswitch 43.2 15.03
    place rf 38.6 24.17

    # bias pfets in the n-well ring above
    place ringp 34.3 32.6
    place mirror 35.5 34.1
    place pullup 39.9 34.1
    place hold 41.1 34.1

    place rb 25.0 34.9
    place rref 47.0 19.83

    input
    gates
    gain_ties
    output
    switches
    bias
    enable
    supplies
}

# in: one wide metal 3 strip over both bottom plates
proc txdriver::input {} {
    set strip [list -2.14 [bottom ccn bot] [right ccn bot] [top ccp bot]]
    wire m3 {*}$strip
    draw::pin in met3 [list -2.14 [bottom ccn bot] -0.14 [top ccp bot]]
}

# Top plates to the gain gates on metal 4, over the ring and down onto a
# metal 1 pad at each strap's left end. The stacks stay inside the ring,
# because metal 3 must keep 1.34 um from the MIM plates (capm.11).
proc txdriver::gates {} {
    set pad_left [expr {[left gain ina_n] - 1.855}]
    set pad_right [expr {$pad_left + 0.6}]
    set plate_edge [expr {[right ccn top] - 0.4}]

    # gn
    set strap [terminal gain ina_n]
    set pad_bottom [expr {[lindex $strap 1] - 0.48}]
    wire m1 $pad_left [lindex $strap 1] [lindex $strap 0] [lindex $strap 3]
    set pad [list $pad_left $pad_bottom $pad_right [expr {$pad_bottom + 0.6}]]
    via_stack m1 m4 $pad
    wire m4 $plate_edge [lindex $pad 1] $pad_right [lindex $pad 3]
    name gn m4 $pad

    # gp
    set strap [terminal gain ina_p]
    set pad_top [expr {[lindex $strap 1] + 0.72}]
    wire m1 $pad_left [lindex $strap 1] [lindex $strap 0] [lindex $strap 3]
    set pad [list $pad_left [expr {$pad_top - 0.6}] $pad_right $pad_top]
    via_stack m1 m4 $pad
    wire m4 $plate_edge [lindex $pad 1] $pad_right [lindex $pad 3]
    name gp m4 $pad

    # gp on to the bias resistor, outside the ring
    set a [terminal rb a]
    set pad [list [lindex $a 0] [lindex $a 1] [expr {[lindex $a 0] + 0.6}] [expr {[lindex $a 1] + 0.6}]]
    via_stack m1 m4 $pad {m1}
    wire m4 $plate_edge [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]

    # gn on to the feedback resistor, along the strap's right end
    set a [terminal rf a]
    wire m1 [right gain ina_n] [bottom gain ina_n] [lindex $a 0] [top gain ina_n]
}

# Inverter B and the body ties of the gain stage. B's nfet gate goes to the
# ring on the left; its pfet gate, its output, sp and the n-tap go to a metal 1
# column on the right that rises to the n-well ring on metal 2.
proc txdriver::gain_ties {} {
    set ring_inner [expr {[left gain ina_n] - 2.255}]
    wire m1 [expr {$ring_inner - 0.1}] [bottom gain inb_n] [left gain inb_n] [top gain inb_n]
    wire m1 [expr {$ring_inner - 0.1}] [bottom gain vss] [left gain vss] [top gain vss]

    set column_left [expr {[right gain sn] + 0.22}]
    set column_right [expr {$column_left + 0.5}]
    set outb [terminal gain outb]
    wire m3 [lindex $outb 2] [lindex $outb 1] $column_right [lindex $outb 3]
    via_stack m1 m3 [list $column_left [lindex $outb 1] $column_right [lindex $outb 3]]
    wire m1 [right gain inb_p] [bottom gain inb_p] $column_right [top gain inb_p]
    wire m1 [right gain sp] [bottom gain sp] $column_right [top gain sp]
    wire m1 [right gain vdd] [bottom gain vdd] $column_right [top gain vdd]
    set column_top [expr {[top gain vdd] + 0.8}]
    wire m1 $column_left [lindex $outb 1] $column_right $column_top
    via_stack m1 m2 [list $column_left [expr {$column_top - 0.6}] $column_right $column_top]

    # The gain pfet's sources reach vdd on a metal 2 plate over the whole sp
    # bus, up to the n-well ring. Fed from the bus's end alone they sat about
    # 10 mV further from vdd than the mirror reference's source, which cost
    # 10 % of the stage current and degenerated the pfet.
    set sp [terminal gain sp]
    set ring [terminal ringp ring]
    via_stack m1 m2 [list [expr {[lindex $sp 0] + 0.07}] [lindex $sp 1] [expr {[lindex $sp 2] - 0.08}] [lindex $sp 3]]
    wire m2 [lindex $ring 0] [lindex $sp 1] $column_right [lindex $ring 3]
    via_stack m1 m2 [list [lindex $ring 0] [lindex $ring 1] $column_right [lindex $ring 3]]
}

# out: metal 4 over the output bus, on to the feedback resistor's far end on
# metal 3 and to the pin on the right edge
proc txdriver::output {} {
    set outa [terminal gain outa]
    via_stack m3 m4 $outa
    set b [terminal rf b]
    set pad [list [lindex $b 2] [lindex $b 1] [expr {[lindex $b 2] + 0.6}] [lindex $outa 3]]
    wire m1 [lindex $b 2] [lindex $b 1] [lindex $pad 2] [lindex $b 3]
    via_stack m1 m3 $pad
    wire m3 [lindex $outa 2] [lindex $outa 1] [lindex $pad 2] [lindex $outa 3]
    set strip [list [lindex $outa 0] [expr {[lindex $outa 1] - 0.48}] 52.0 [expr {[lindex $outa 3] + 0.42}]]
    wire m4 {*}$strip
    draw::pin out met4 [list 51.0 [lindex $strip 1] 52.0 [lindex $strip 3]]

    # hold pfet's drain up to metal 4 and down onto the strip
    set d [terminal hold d]
    set stack [list [expr {[left hold d] - 0.2}] [expr {[top hold d] + 0.3}] [expr {[left hold d] + 0.45}] [expr {[top hold d] + 0.95}]]
    wire m2 {*}[terminal hold d]
    wire m2 [left hold d] [top hold d] [right hold d] [lindex $stack 1]
    via_stack m2 m4 $stack
    wire m4 [lindex $stack 0] [lindex $strip 1] [lindex $stack 2] [lindex $stack 3]
}

# sn: the switches' drains up to the gain stage's source bus on metal 2, the
# switches' sources and taps down to the ring
proc txdriver::switches {} {
    set sn [terminal gain sn]
    wire m2 [left switch1 d] [bottom switch1 d] [lindex $sn 2] [lindex $sn 3]
    via_stack m1 m2 [list [expr {[lindex $sn 0] + 0.07}] [lindex $sn 1] [expr {[lindex $sn 2] - 0.08}] [lindex $sn 3]]
    name sn m2 [list [left switch1 d] [bottom switch1 d] [right switch1 d] [top switch1 d]]
    set ring_bottom [expr {[bottom ringn ring] + 0.5}]
    foreach switch {switch1 switch2 refswitch} {
        wire m1 [left $switch b] [expr {$ring_bottom - 0.1}] [right $switch b] [top $switch s]
    }
}

# bias: mirror diode and tie-off, pull-up, the bias and reference resistors
proc txdriver::bias {} {
    # reference drain onto the gate, on the right of the mirror
    set stack_left [expr {[right mirror ref] + 0.74}]
    set stack_right [expr {$stack_left + 0.5}]
    wire m3 [right mirror ref] [bottom mirror ref] $stack_right [top mirror ref]
    wire m1 [right mirror g] [bottom mirror g] $stack_right [top mirror g]
    via_stack m1 m3 [list $stack_left [bottom mirror g] $stack_right [top mirror ref]]
    name bias m3 [list $stack_left [bottom mirror ref] $stack_right [top mirror ref]]

    # output device's drain to vdd, on the left
    set tie_right [expr {[left mirror out] - 0.63}]
    set tie_left [expr {$tie_right - 0.5}]
    wire m3 $tie_left [bottom mirror out] [left mirror out] [top mirror out]
    via_stack m1 m3 [list $tie_left [bottom mirror out] $tie_right [top mirror out]]
    wire m1 $tie_left [bottom mirror s] $tie_right [top mirror out]
    wire m1 $tie_left [bottom mirror s] [left mirror s] [top mirror s]

    # pull-up drain to the diode
    set d [terminal pullup d]
    set bias_top [expr {[top mirror ref] + 0.66}]
    wire m2 [left pullup d] [top pullup d] [right pullup d] $bias_top
    wire m2 $stack_left [bottom mirror ref] [right pullup d] [top mirror ref]

    # bias resistor's far end, over the ring's top side
    set b [terminal rb b]
    via_stack m1 m2 [list [lindex $b 0] [lindex $b 1] [lindex $b 2] [expr {[lindex $b 1] + 0.6}]]
    wire m2 [lindex $b 0] [lindex $b 1] $stack_right [expr {[lindex $b 1] + 0.6}]
    wire m2 $stack_left [bottom mirror ref] $stack_right [expr {[lindex $b 1] + 0.6}]

    # reference resistor: rs on its left end, bias from its right end
    set d [terminal refswitch d]
    set a [terminal rref a]
    wire m2 [lindex $d 0] [lindex $d 1] [lindex $a 2] [lindex $d 3]
    name rs m2 $d
    via_stack m1 m2 [list [expr {[lindex $a 0] + 0.03}] [lindex $a 1] [lindex $a 2] [lindex $a 3]]
    set b [terminal rref b]
    via_stack m1 m2 [list [lindex $b 0] [lindex $b 1] [expr {[lindex $b 0] + 0.6}] [lindex $b 3]]
    set rise_right [expr {[lindex $b 0] + 0.42}]
    wire m2 [lindex $b 0] [lindex $b 1] $rise_right [expr {$bias_top - 0.4}]
    wire m2 [left pullup d] [expr {$bias_top - 0.4}] $rise_right $bias_top
}

# en: the switches' gate straps joined on metal 1, metal 2 to the right edge,
# up on metal 3 to the pull-up and the hold
proc txdriver::enable {} {
    wire m1 [right switch1 g] [bottom switch1 g] [left switch2 g] [top switch1 g]
    wire m1 [right switch2 g] [bottom switch2 g] [left refswitch g] [top switch2 g]
    set pad_left [expr {[right refswitch g] + 0.425}]
    set pad [list $pad_left [expr {[bottom refswitch g] - 0.61}] [expr {$pad_left + 0.5}] [top refswitch g]]
    wire m1 [right refswitch g] [bottom refswitch g] [lindex $pad 2] [top refswitch g]
    wire m1 {*}$pad
    set low [list $pad_left [lindex $pad 1] [lindex $pad 2] [expr {[lindex $pad 1] + 0.4}]]
    via_stack m1 m2 $low
    wire m2 $pad_left [lindex $low 1] 52.0 [lindex $low 3]
    draw::pin en met2 [list 51.5 [lindex $low 1] 52.0 [lindex $low 3]]
    set rise [list 51.0 [lindex $low 1] 51.4 [lindex $low 3]]

    wire m1 [right pullup g] [bottom pullup g] [left hold g] [top pullup g]
    set pad_left [expr {[right hold d] + 0.6}]
    set pad [list $pad_left [expr {[top hold g] - 0.64}] [expr {$pad_left + 0.5}] [top hold g]]
    wire m1 [right hold g] [bottom hold g] [lindex $pad 2] [top hold g]
    via_stack m1 m3 $pad
    via_stack m2 m3 [list 50.9 [lindex $low 1] 51.4 [expr {[lindex $low 1] + 0.6}]] {m2}
    wire m3 50.9 [lindex $low 1] 51.4 [lindex $pad 3]
    wire m3 [lindex $pad 0] [lindex $pad 1] 51.4 [lindex $pad 3]
}

# vdd and vss: the pfets' sources and taps down to the n-well ring, the
# resistors' substrate strips to the p-tap ring, the pins on the rings
proc txdriver::supplies {} {
    set ring_bottom [expr {[bottom ringp ring] + 0.5}]
    foreach device {mirror pullup hold} {
        wire m1 [left $device b] [expr {$ring_bottom - 0.1}] [right $device b] [top $device s]
    }
    wire m1 [left mirror s] [expr {$ring_bottom - 0.1}] [right mirror s] [top mirror s]

    set ring [terminal ringn ring]
    set ring_right [expr {[lindex $ring 0] + 21.4}]
    set ring_top [expr {[lindex $ring 1] + 18.1}]
    wire m1 [right rf sub] [bottom rf sub] [expr {$ring_right + 0.1}] [top rf sub]
    wire m1 [expr {$ring_right + 0.4}] [bottom rref sub] [left rref sub] [top rref sub]
    wire m1 [left rb sub] [expr {$ring_top + 0.4}] [expr {[left rb sub] + 0.5}] [top rb sub]

    draw::pin vss met1 [list 30.0 [lindex $ring 1] 40.0 [lindex $ring 3]]
    set ring [terminal ringp ring]
    draw::pin vdd met1 [list 35.5 [lindex $ring 1] 42.0 [lindex $ring 3]]
}
