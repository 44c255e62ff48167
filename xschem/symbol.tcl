# Writes xschem/txdriver.sym from the ports of xschem/txdriver.sch
#
#   tclsh xschem/symbol.tcl [SCHEMATIC [SYMBOL]]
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
    set ports {}
    foreach line [split [pool::read_file $path] \n] {
        if {![regexp {^C \{devices/(iopin|ipin|opin)\.sym\} .*\{(.*)\}\s*$} $line -> kind attributes]} {
            continue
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
        puts stderr "symbol: $message"
        exit 1
    }
}
