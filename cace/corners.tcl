# The kit's models for each corner of the limits, as CACE's testbenches include them
#
#   tclsh cace/corners.tcl LIMITS FOLDER [NAME ...]
#
# Each FOLDER/CORNER.spice holds signoff's header for that corner without its
# seed, temperature and supply lines, which the testbenches set from CACE's
# conditions. Besides the corners of the limits, a NAME such as
# sf_res_high_cap_low gives a process with both passives' corners, for the
# crossings.

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing corners.tcl]

namespace eval cace_corners {}

# The header of one corner, cut before the lines that a testbench sets
proc cace_corners::models {corner} {
    set header [corners::header $corner 27 1.8]
    set tail ".option seed=1\n.temp 27\n.param vdd=1.8\n"
    set cut [expr {[string length $header] - [string length $tail]}]
    if {$cut < 0 || [string range $header $cut end] ne $tail} {
        error "the kit header of [dict get $corner name] does not end in its seed, temperature and supply"
    }
    set title "* models at corner [dict get $corner name]"
    set body [string range $header [string first \n $header] $cut-1]
    return $title$body
}

# A crossing named PROCESS_res_RES_cap_CAP
proc cace_corners::crossing {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_res_(high|low)_cap_(high|low)$} $name -> process res cap]} {
        error "$name is not a crossing like sf_res_high_cap_low"
    }
    return [dict create name $name process $process res $res cap $cap]
}

proc cace_corners::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh cace/corners.tcl LIMITS FOLDER [NAME ...]"
    }
    set names [lassign $arguments limits folder]
    set corners [corners::read $limits]
    foreach name $names {
        lappend corners [crossing $name]
    }
    file mkdir $folder
    foreach corner $corners {
        set channel [open [file join $folder [dict get $corner name].spice] w]
        puts -nonewline $channel [models $corner]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cace_corners::main $argv} message]} {
        puts stderr "corners: $message"
        exit 1
    }
}
