# The pre- and post-layout table: the runner's figures on the schematic beside
# signoff's on its extraction, at every point of every row
#
#   tclsh runner/table.tcl RUNNER_VALUES SIGNOFF_VALUES OUT

source [file join [file dirname [file dirname [file normalize [info script]]]] cace report.tcl]
package require csv

namespace eval table {}

# The runner's figures: a list of {row result conditions value unit}
proc table::runner_values {path} {
    set lines [split [string trim [pool::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,result,conditions,value,unit"} {
        error "$path does not begin with the runner's header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unread line $line"
        }
        lassign $fields row result words value unit
        set conditions {}
        foreach word $words {
            if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
                error "$path: unread condition $word in $line"
            }
            dict set conditions $key $text
        }
        lappend values [list $row $result $conditions [report::number $value "$row in $path"] $unit]
    }
    if {![llength $values]} {
        error "$path holds no figure"
    }
    return $values
}

proc table::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh runner/table.tcl RUNNER_VALUES SIGNOFF_VALUES OUT"
    }
    lassign $arguments runner signoff out
    set after [report::signoff_values $signoff]
    set lines {
        "| row | point | schematic | extracted | change | unit |"
        "|---|---|---|---|---|---|"
    }
    foreach entry [runner_values $runner] {
        lassign $entry name result conditions before unit
        set row [dict create name $name sense none]
        if {[catch {report::signoff_at $after $row $conditions} there]} {
            # a statistic row carries a figure on each side of its mean
            set row [dict create name $name sense min]
            set there [report::signoff_at $after $row $conditions]
        }
        if {$there eq ""} {
            set change "no figure after layout"
            set there none
        } elseif {$unit eq "dB"} {
            set change "[format %+.3f [expr {$there - $before}]] dB"
            set there [format %.4g $there]
        } else {
            set change "[format %+.1f [expr {100 * ($there / $before - 1)}]] %"
            set there [format %.4g $there]
        }
        lappend lines "| $name | [report::where $conditions] | [format %.4g $before] | $there | $change | $unit |"
    }
    file mkdir [file dirname $out]
    pool::write $out [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {table::main $argv} message]} {
        puts stderr "table: $message"
        exit 1
    }
}
