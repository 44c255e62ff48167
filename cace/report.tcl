# The datasheet's two columns: CACE's worst figure of each row on the schematic
# and on its own extraction, with signoff's figure at the layout's worst point
#
#   tclsh cace/report.tcl DATASHEET SCHEMATIC_RUN LAYOUT_RUN SIGNOFF_VALUES OUT

package require yaml
package require csv
source [file join [file dirname [file dirname [file normalize [info script]]]] runner pool.tcl]

source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval report {
    variable conditions {corner temperature vdd}
}

proc report::number {text what} {
    if {![string is double -strict $text]} {
        error "$what is '$text', not a number"
    }
    return [expr {double($text)}]
}

# The rows of the datasheet: name, result, unit, tool and the sense of its bound
proc report::rows {path} {
    set datasheet [yaml::yaml2dict [pool::read_file $path]]
    if {![dict exists $datasheet parameters]} {
        error "$path has no parameters"
    }
    set rows {}
    dict for {name parameter} [dict get $datasheet parameters] {
        set spec [dict get $parameter spec]
        if {[dict size $spec] != 1} {
            error "$name has [dict size $spec] results, not one"
        }
        set result [lindex [dict keys $spec] 0]
        set entry [dict get $spec $result]
        set sense none
        foreach {key word} {minimum min maximum max} {
            if {[dict exists $entry $key value] && [dict get $entry $key value] ne "any"} {
                set sense $word
                set bound [number [dict get $entry $key value] "the $key of $name"]
            }
        }
        set tool [dict get $parameter tool]
        if {[llength $tool] > 1} {
            set tool [lindex [dict keys $tool] 0]
        }
        set row [dict create name $name result $result unit [dict get $entry unit] tool $tool sense $sense fixed {}]
        foreach key $::report::conditions {
            if {[dict exists $parameter conditions $key enumerate]
                    && [llength [dict get $parameter conditions $key enumerate]] == 1} {
                dict set row fixed $key [dict get $parameter conditions $key enumerate]
            }
        }
        if {$sense ne "none"} {
            dict set row bound $bound
        }
        lappend rows $row
    }
    return $rows
}

# Points of one row in one CACE run, as a list of {conditions value}
proc report::points {run row} {
    variable conditions
    set name [dict get $row name]
    if {[dict get $row tool] eq "magic_area"} {
        # CACE keeps no table of this tool, so the area is read from the line
        # of Magic's output that CACE reads
        set path [file join $run parameters $name magic_stdout.out]
        set found [regexp -all -inline -line {^microns:\s+\S+ x \S+ .*\)\s+(\S+)\s*$} [pool::read_file $path]]
        if {[llength $found] != 2} {
            error "$path holds [expr {[llength $found] / 2}] lines of the area in microns, not one"
        }
        return [list [list {} [number [lindex $found 1] "the area in $path"]]]
    }
    set path [file join $run parameters $name simulation_summary.csv]
    set lines [split [string trim [pool::read_file $path]] \n]
    set header [csv::split [lindex $lines 0]]
    set column [lsearch -exact $header [dict get $row result]]
    if {$column < 0} {
        error "$path has no column [dict get $row result]"
    }
    if {[catch {units::scale [dict get $row unit]} factor]} {
        error "$factor of $name"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: a line of [llength $fields] fields under a header of [llength $header]: $line"
        }
        set point [dict get $row fixed]
        foreach key $conditions {
            set index [lsearch -exact $header $key]
            if {$index >= 0} {
                dict set point $key [lindex $fields $index]
            }
        }
        set value [number [lindex $fields $column] "$name in $path"]
        lappend points [list $point [expr {$value / $factor}]]
    }
    if {![llength $points]} {
        error "$path holds no point"
    }
    return $points
}

# The worst point, or the least and greatest where the row has no bound
proc report::worst {row points} {
    set order [lsort -real -index 1 $points]
    switch -- [dict get $row sense] {
        min {return [list [lindex $order 0]]}
        max {return [list [lindex $order end]]}
        none {
            if {[llength $order] == 1} {
                return $order
            }
            return [list [lindex $order 0] [lindex $order end]]
        }
    }
}

proc report::where {point} {
    set words {}
    if {[dict exists $point corner]} {
        lappend words [dict get $point corner]
    }
    if {[dict exists $point temperature]} {
        lappend words "[dict get $point temperature] C"
    }
    if {[dict exists $point vdd]} {
        lappend words "[dict get $point vdd] V"
    }
    return [join $words ", "]
}

# signoff's values: a list of {row corner pairs value}
proc report::signoff_values {path} {
    set values {}
    set lines [split [string trim [pool::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with signoff's header"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),"?([^,"]+)(?:,[^"]*)?"?,([^,]+),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
            error "$path: unread line $line"
        }
        if {[string match "the bounding box of *" $where]} {
            lappend values [list $row "" {} [number $value "$row in $path"]]
            continue
        }
        set words [split $where " "]
        set pairs {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^(temp|vdd)=(\S+)$} $word -> key text]} {
                error "$path: unread condition $word in $line"
            }
            dict set pairs [expr {$key eq "temp" ? "temperature" : "vdd"}] [number $text "$key in $path"]
        }
        lappend values [list $row [lindex $words 0] $pairs [number $value "$row in $path"]]
    }
    return $values
}

# signoff's figure of the row at the point, or {} where it has none. A
# statistic row has a figure on each side of the mean, and the worse is taken.
proc report::signoff_at {values row point} {
    set name [dict get $row name]
    set found {}
    foreach entry $values {
        lassign $entry entry_name corner pairs value
        if {$entry_name ne $name} {
            continue
        }
        if {$corner ne "" && [dict exists $point corner] && $corner ne [dict get $point corner]} {
            continue
        }
        set same 1
        dict for {key wanted} $pairs {
            if {![dict exists $point $key] || [dict get $point $key] != $wanted} {
                set same 0
            }
        }
        if {$same} {
            lappend found $value
        }
    }
    if {[llength $found] > 1} {
        switch -- [dict get $row sense] {
            min {return [lindex [lsort -real $found] 0]}
            max {return [lindex [lsort -real $found] end]}
        }
        error "signoff gives $name [llength $found] figures at [where $point]"
    }
    return [lindex $found 0]
}

proc report::figure {value} {
    return [format %.4g $value]
}

proc report::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: tclsh cace/report.tcl DATASHEET SCHEMATIC_RUN LAYOUT_RUN SIGNOFF_VALUES OUT"
    }
    lassign $arguments datasheet schematic layout signoff out
    set values [signoff_values $signoff]
    set lines {
        "| row | unit | bound | schematic | point | layout | point | signoff there |"
        "|---|---|---|---|---|---|---|---|"
    }
    foreach row [rows $datasheet] {
        set name [dict get $row name]
        set bound —
        if {[dict get $row sense] ne "none"} {
            set bound "[dict get $row sense] [figure [dict get $row bound]]"
        }
        if {[dict get $row tool] eq "magic_area"} {
            set before {}
        } else {
            set before [worst $row [points $schematic $row]]
        }
        set after [worst $row [points $layout $row]]
        foreach index [lsort -unique [list 0 [expr {[llength $after] - 1}]]] {
            set cells [list $name [dict get $row unit] $bound]
            if {[llength $before]} {
                lassign [lindex $before $index] point value
                lappend cells [figure $value] [where $point]
            } else {
                lappend cells "n/a" "layout only"
            }
            lassign [lindex $after $index] point value
            lappend cells [figure $value] [where $point]
            set there [signoff_at $values $row $point]
            lappend cells [expr {$there eq "" ? "none" : [figure $there]}]
            lappend lines "| [join $cells { | }] |"
        }
    }
    file mkdir [file dirname $out]
    pool::write $out [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} message]} {
        puts stderr "report: $message"
        exit 1
    }
}
