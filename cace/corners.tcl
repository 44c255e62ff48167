# The kit's models for each corner of the limits, as CACE's testbenches include them
#
#   tclsh cace/corners.tcl LIMITS FOLDER
#
# Each FOLDER/CORNER.spice holds signoff's header for that corner without its
# seed, temperature and supply lines, which the testbenches set from CACE's
# conditions.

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

proc cace_corners::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh cace/corners.tcl LIMITS FOLDER"
    }
    lassign $arguments limits folder
    file mkdir $folder
    foreach corner [corners::read $limits] {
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
