# CACE's figures at one point of each binding figure, for the runner's test
#
#   tclsh cace/points.tcl RUN FIXTURE
#
# RUN is a CACE run of the rows below on the schematic (make cace_points). The
# fixture keeps each figure as CACE wrote it, in SI units.

package require yaml
source [file join [file dirname [file dirname [file normalize [info script]]]] runner pool.tcl]

namespace eval points {
    variable points {
        gain           {corner ss_rc_high temperature -40 vdd 1.62}
        supply_current {corner tt temperature 27 vdd 1.8}
        swing_1db      {corner ss temperature -40 vdd 1.62}
        off_current    {corner ff_rc_low temperature 85 vdd 1.98}
        enable_settle  {corner ss_rc_high temperature -40 vdd 1.62}
    }
}

# The run folder of the row whose conditions are the point's
proc points::folder {run name point} {
    set found {}
    foreach path [glob -nocomplain -type f [file join $run parameters $name run_* conditions.yaml]] {
        set conditions [yaml::yaml2dict [pool::read_file $path]]
        set same 1
        dict for {key value} $point {
            if {![dict exists $conditions $key] || [dict get $conditions $key] != $value} {
                set same 0
            }
        }
        if {$same} {
            lappend found [file dirname $path]
        }
    }
    if {[llength $found] != 1} {
        error "$run has [llength $found] runs of $name at $point, not one"
    }
    return [lindex $found 0]
}

proc points::main {arguments} {
    variable points
    if {[llength $arguments] != 2} {
        error "usage: tclsh cace/points.tcl RUN FIXTURE"
    }
    lassign $arguments run fixture
    set sheet [yaml::yaml2dict [pool::read_file [file join $pool::root cace txdriver.yaml]]]
    set lines [list \
        "# CACE 2.13.0 on the schematic, in SI units; written by cace/points.tcl (make cace_points)" \
        "row,result,corner,temperature,vdd,value"]
    dict for {name point} $points {
        set tool [dict get $sheet parameters $name tool ngspice]
        set result [lindex [dict keys [dict get $sheet parameters $name spec]] 0]
        set folder [folder $run $name $point]
        set data [glob -nocomplain -type f [file join $folder *.data]]
        if {[llength $data] != 1} {
            error "$folder holds [llength $data] data files, not one"
        }
        set fields [regexp -all -inline {\S+} [pool::read_file [lindex $data 0]]]
        set column [lsearch -exact [dict get $tool variables] $result]
        if {$column < 0 || [llength $fields] != [llength [dict get $tool variables]]} {
            error "[lindex $data 0] does not hold $result as the datasheet reads it"
        }
        set value [lindex $fields $column]
        if {![string is double -strict $value]} {
            error "[lindex $data 0] holds '$value' for $result"
        }
        lappend lines [join [list $name $result {*}[dict values $point] $value] ,]
    }
    pool::write $fixture [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {points::main $argv} message]} {
        puts stderr "points: $message"
        exit 1
    }
}
