# Checks that each coupling capacitor of the driver has its bottom plate on the
# input and its top plate on a gain gate, in Magic's flat extraction of the
# layout, so that the plate's parasitic to substrate loads the source.
#
#   tclsh driver/plate_check.tcl [LAYOUT]        LAYOUT defaults to build/driver/txdriver
#   tclsh driver/plate_check.tcl --netlist FILE  an extracted netlist instead

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root prims kit.tcl]

namespace eval plates {
    variable model sky130_fd_pr__cap_mim_m3_1
    variable gates {gn gp}
}

# Flat extraction of a layout into the folder given; returns the netlist path
proc plates::extract {layout folder} {
    set rcfile [kit::magicrc]
    if {![file exists $layout.mag]} {
        error "no layout $layout.mag"
    }
    set cell [file tail $layout]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LAYOUT@ [list [file normalize $layout]] @FOLDER@ [list $folder] \
                                  @PRIMS@ [list [file join $::root build prims]] @CELL@ $cell] {
        addpath @PRIMS@
        load @LAYOUT@ -silent
        select top cell
        cd @FOLDER@
        extract path @FOLDER@
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o [file join @FOLDER@ @CELL@.spice]
        quit -noprompt
    }]
    close $channel
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& [file join $folder magic.log]}
    set netlist [file join $folder $cell.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no extracted netlist (see [file join $folder magic.log])"
    }
    return $netlist
}

# Problems found in an extracted netlist: the capacitors that do not face the
# right way, and gates that have no capacitor of their own
proc plates::problems {netlist} {
    variable model
    variable gates
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp -line {^\.subckt\s} $text]} {
        error "$netlist holds no subcircuit"
    }
    set found {}
    set problems {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set at [lsearch -exact $words $model]
        if {$at < 0} {
            continue
        }
        if {$at != 3} {
            lappend problems "[lindex $words 0]: not a two-terminal $model line: $line"
            continue
        }
        lassign $words name top bottom
        if {$bottom ne "in" || $top ni $gates} {
            lappend problems "$name: top plate on $top and bottom plate on $bottom, not a gate and in"
            continue
        }
        lappend found $top
    }
    foreach gate $gates {
        set count [llength [lsearch -all -exact $found $gate]]
        if {$count != 1} {
            lappend problems "gate $gate has $count coupling capacitors facing it, not one"
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "--netlist" && [llength $argv] == 2} {
            set netlist [lindex $argv 1]
        } elseif {[llength $argv] <= 1 && ![string match -* [lindex $argv 0]]} {
            set layout [expr {[llength $argv] ? [file rootname [lindex $argv 0]] : [file join $root build driver txdriver]}]
            set netlist [plates::extract $layout [file join $root build plate_check]]
        } else {
            puts stderr "usage: tclsh driver/plate_check.tcl \[LAYOUT | --netlist FILE\]"
            exit 2
        }
        set problems [plates::problems $netlist]
    } message]} {
        puts "FAIL plate check: $message"
        exit 1
    }
    if {[llength $problems]} {
        puts "FAIL [join $problems {; }]"
        exit 1
    }
    puts "PASS both coupling capacitors have their bottom plate on in"
}
