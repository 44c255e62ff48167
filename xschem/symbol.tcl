# Writes xschem/txdriver.sym from the ports of xschem/txdriver.sch, or checks
# that a symbol's pins are the schematic's ports, in name and order
#
#   tclsh xschem/symbol.tcl [SCHEMATIC [SYMBOL]]
#   tclsh xschem/symbol.tcl check SCHEMATIC SYMBOL
#
# The pins keep the schematic's port order, because xschem takes a cell's
# .subckt pin order from its symbol once the symbol exists, and the benches
# instantiate the driver as "in out en vdd vss".

source [file join [file dirname [file dirname [file normalize [info script]]]] runner pool.tcl]

namespace eval symbol {
    variable sides {in left out right en left vdd top vss bottom}
}

# The ports of a schematic in file order, from its iopin, ipin and opin instances
proc symbol::ports {path} {
    set text [pool::read_file $path]
    if {![string match "v \{xschem *" $text]} {
        error "$path is not an xschem file"
    }
    set ports {}
    foreach line [split $text \n] {
        if {![regexp {^C \{devices/(iopin|ipin|opin)\.sym\}} $line]} {
            continue
        }
        if {![regexp {^C \{devices/(iopin|ipin|opin)\.sym\} .*\{(.*)\}\s*$} $line -> kind attributes]} {
            error "$path: a pin whose attributes are not on its line: $line"
        }
        if {![regexp {(?:^|\s)lab=(\S+)} $attributes -> name]} {
            error "$path: a pin without a label: $line"
        }
        if {$name in $ports} {
            error "$path: port $name given twice"
        }
        lappend ports $name
    }
    if {![llength $ports]} {
        error "$path has no ports"
    }
    return $ports
}

# The pins of a symbol in file order, from its pin boxes on layer 5
proc symbol::pins {path} {
    set text [pool::read_file $path]
    if {![string match "v \{xschem *" $text]} {
        error "$path is not an xschem file"
    }
    set pins {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "B 5 *" $line]} {
            continue
        }
        set box {^B 5 [-+.0-9eE]+ [-+.0-9eE]+ [-+.0-9eE]+ [-+.0-9eE]+ \{(.*)\}\s*$}
        if {![regexp $box $line -> attributes] || ![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "$path line $number: a garbled pin: $line"
        }
        if {$name in $pins} {
            error "$path: pin $name given twice"
        }
        lappend pins $name
    }
    if {![llength $pins]} {
        error "$path has no pins"
    }
    return $pins
}

# What differs between the schematic's ports and the symbol's pins. A port
# missing from the symbol whose place holds a pin that the schematic lacks is
# taken as renamed.
proc symbol::differences {ports pins} {
    set missing [lmap name $ports {expr {$name in $pins ? [continue] : $name}}]
    set extra [lmap name $pins {expr {$name in $ports ? [continue] : $name}}]
    set problems {}
    foreach name $missing {
        set place [lsearch -exact $ports $name]
        set other [lindex $pins $place]
        if {$other ne "" && $other in $extra} {
            lappend problems "pin [expr {$place + 1}] is $name in the schematic but $other on the symbol (renamed)"
            set extra [lsearch -all -inline -exact -not $extra $other]
        } else {
            lappend problems "port $name of the schematic has no pin on the symbol (missing)"
        }
    }
    foreach name $extra {
        lappend problems "pin $name of the symbol is no port of the schematic (extra)"
    }
    if {![llength $problems] && $ports ne $pins} {
        lappend problems "the pins are in the order $pins on the symbol but $ports in the schematic"
    }
    return $problems
}

proc symbol::check {schematic symbol} {
    set problems [differences [ports $schematic] [pins $symbol]]
    if {[llength $problems]} {
        error [join [lmap problem $problems {string cat "$symbol: " $problem}] \n]
    }
    return "$symbol: pins [pins $symbol], as in $schematic"
}

# One pin: its box, stub and name, with the stub's end at x y
proc symbol::pin {name side x y} {
    switch -- $side {
        left {set stub [list [expr {$x + 20}] $y]; set text [list [expr {$x + 25}] [expr {$y - 4}] 0 0]}
        right {set stub [list [expr {$x - 20}] $y]; set text [list [expr {$x - 25}] [expr {$y - 4}] 0 1]}
        top {set stub [list $x [expr {$y + 20}]]; set text [list [expr {$x + 4}] [expr {$y + 22}] 0 0]}
        bottom {set stub [list $x [expr {$y - 20}]]; set text [list [expr {$x + 4}] [expr {$y - 34}] 0 0]}
    }
    lassign $stub sx sy
    lassign $text tx ty rotation flip
    return [join [list \
        [format "B 5 %g %g %g %g {name=%s dir=inout}" [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $name] \
        [format "L 7 %g %g %g %g {}" $x $y $sx $sy] \
        [format "T {%s} %g %g %d %d 0.2 0.2 {}" $name $tx $ty $rotation $flip]] \n]
}

proc symbol::text {ports} {
    variable sides
    set lines [list \
        "v {xschem version=3.4.7 file_version=1.2" \
        "* written by xschem/symbol.tcl from the ports of xschem/txdriver.sch" \
        "}" \
        "K {type=subcircuit" \
        "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"" \
        "}" \
        "T {@symname} -45 -6 0 0 0.3 0.3 {}" \
        "T {@name} 95 -72 0 0 0.2 0.2 {}" \
        "P 4 5 90 -60 -90 -60 -90 60 90 60 90 -60 {}"]
    set left 0
    foreach name $ports {
        if {![dict exists $sides $name]} {
            error "port $name has no place on the symbol"
        }
        switch -- [dict get $sides $name] {
            left {lappend lines [pin $name left -110 [expr {-20 + 40 * $left}]]; incr left}
            right {lappend lines [pin $name right 110 -20]}
            top {lappend lines [pin $name top 0 -80]}
            bottom {lappend lines [pin $name bottom 0 80]}
        }
    }
    return [join $lines \n]\n
}

proc symbol::main {arguments} {
    set here [file dirname [file normalize [info script]]]
    if {[lindex $arguments 0] eq "check"} {
        if {[llength $arguments] != 3} {
            error "usage: tclsh xschem/symbol.tcl check SCHEMATIC SYMBOL"
        }
        puts [check {*}[lrange $arguments 1 end]]
        return
    }
    lassign $arguments schematic symbol
    if {$schematic eq ""} {
        set schematic [file join $here txdriver.sch]
    }
    if {$symbol eq ""} {
        set symbol [file join $here txdriver.sym]
    }
    pool::write $symbol [text [ports $schematic]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {symbol::main $argv} message]} {
        foreach line [split $message \n] {
            puts stderr "symbol: $line"
        }
        exit 1
    }
}
