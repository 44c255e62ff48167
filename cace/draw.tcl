# The process draw of one Monte Carlo sample for CACE's mc testbench
#
#   tclsh cace/draw.tcl CORNER SEED FOLDER
#
# xschem runs this while it writes the testbench's netlist, so that the draw
# exists before ngspice reads the models. It writes the corner's models with
# mismatch on and the process terms drawn from SEED as benches/mc.tcl draws
# them for signoff, and prints the .include line of that file.

namespace eval cace_draw {
    variable folder [file dirname [file normalize [info script]]]
    variable limits [file join [file dirname $folder] signoff txdriver.limits.toml]
}
source [file join [file dirname $cace_draw::folder] benches mc.tcl]
source [file join $cace_draw::folder corners.tcl]

proc cace_draw::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh cace/draw.tcl CORNER SEED FOLDER"
    }
    variable limits
    lassign $arguments name seed folder
    set found {}
    foreach corner [corners::read $limits] {
        if {[dict get $corner name] eq $name} {
            set found $corner
        }
    }
    if {$found eq ""} {
        error "$limits has no corner $name"
    }
    set models [cace_corners::models $found]
    set switch ".param MC_MM_SWITCH=0\n"
    if {[string first $switch $models] < 0} {
        error "the models of $name have no mismatch switch"
    }
    set models [string map [list $switch ".param MC_MM_SWITCH=1\n"] $models]
    file mkdir $folder
    set folder [file normalize $folder]
    set path [file join $folder process.spice]
    pool::write $path [draw::process $models $folder $seed]
    puts ".include $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cace_draw::main $argv} message]} {
        puts stderr "draw: $message"
        exit 1
    }
}
