# Holds the CACE datasheet to the locked limits: tclsh cace/datasheet.tcl DATASHEET LIMITS

package require yaml
package require huddle

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file normalize [info script]]
    # Only the forms that PyYAML, which CACE reads with, also takes for numbers
    variable number_pattern {^[-+]?(?:0|[1-9]\d*|(?:\d+\.\d*|\.\d+)(?:[eE][-+]\d+)?)$}
    variable row_keys {name figure min max unit about reason stretch corners at samples statistic}
}
source [file join $datasheet::root sizing corners.tcl]
source [file join $datasheet::root sizing limits.tcl]

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

# A datasheet of unexpected shape is a difference, never a failure to run
proc datasheet::shape {message} {
    return -code error -errorcode {DATASHEET SHAPE} $message
}

proc datasheet::load {file} {
    if {![file isfile $file]} {
        fail "$file: datasheet not found"
    }
    if {[catch {open $file r} channel]} {
        fail "$file: cannot be read: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # tcllib's messages can hold the whole parse so far
    if {[catch {yaml::yaml2huddle -- $text} tree]} {
        set message [lindex [split $tree \n] 0]
        if {[string length $message] > 160} {
            set message "[string range $message 0 99] ... [string range $message end-49 end]"
        }
        fail "$file: not readable as YAML: $message"
    }
    return $tree
}

# YAML nodes

proc datasheet::child {node key} {
    if {$node eq "" || [huddle type $node] ne "mapping" || $key ni [huddle keys $node]} {
        return {}
    }
    return [huddle get $node $key]
}

proc datasheet::mapping {node what} {
    if {$node eq "" || [huddle type $node] ne "mapping"} {
        shape "$what is not a mapping"
    }
    return $node
}

proc datasheet::shown {node {absent absent}} {
    if {$node eq ""} {
        return $absent
    }
    set type [huddle type $node]
    if {$type in {mapping sequence}} {
        return "a $type"
    }
    if {$type eq "str" && [regexp {^[-+.\d]} [huddle get_stripped $node]]} {
        return "the string '[huddle get_stripped $node]'"
    }
    return [huddle get_stripped $node]
}

proc datasheet::string_of {node what} {
    if {$node eq "" || [huddle type $node] ne "str"} {
        shape "$what is [shown $node], not a string"
    }
    return [huddle get_stripped $node]
}

proc datasheet::number_of {node what} {
    variable number_pattern
    if {$node eq "" || [huddle type $node] ni {int float}
            || ![regexp $number_pattern [huddle get_stripped $node]]} {
        shape "$what is [shown $node], not a number"
    }
    return [huddle get_stripped $node]
}

proc datasheet::items {node what} {
    if {$node eq "" || [huddle type $node] ne "sequence"} {
        shape "$what is not a list"
    }
    set items {}
    for {set index 0} {$index < [huddle llength $node]} {incr index} {
        lappend items [huddle get $node $index]
    }
    return $items
}

proc datasheet::only_keys {node allowed what} {
    foreach key [huddle keys $node] {
        if {$key ni $allowed} {
            shape "$what has $key, which is not handled"
        }
    }
}

# The limits row

proc datasheet::given {row key} {
    if {![dict exists $row $key]} {
        return {}
    }
    return [limits::plain [dict get $row $key]]
}

proc datasheet::layout {row} {
    return [string match *.area_um2 [given $row figure]]
}

proc datasheet::check_row {row parameter context} {
    variable row_keys
    set found {}
    foreach key [dict keys $row] {
        if {$key ni $row_keys} {
            lappend found "the limits row has $key, which is not handled"
        }
    }
    foreach key [dict keys [given $row at]] {
        if {$key ni {temp vdd}} {
            lappend found "the limits row has at.$key, which is not handled"
        }
    }
    if {[layout $row]} {
        foreach key {corners at samples statistic} {
            if {[dict exists $row $key]} {
                lappend found "a layout figure with $key is not handled"
            }
        }
    }
    return $found
}

# Figure, bound and unit

# The spec's one result, as {KEY NODE}
proc datasheet::result {parameter} {
    set spec [child $parameter spec]
    if {$spec eq ""} {
        shape "the parameter has no spec"
    }
    set keys [huddle keys [mapping $spec "the spec"]]
    if {[llength $keys] != 1} {
        shape "the spec has [llength $keys] results ([join $keys {, }]), not one"
    }
    set key [lindex $keys 0]
    return [list $key [mapping [huddle get $spec $key] "spec result $key"]]
}

proc datasheet::check_figure {row parameter context} {
    set figure [given $row figure]
    regexp {^(\w+)\.(\w+)$} $figure -> bench measure
    lassign [dict get $context result] key
    set tool [child $parameter tool]
    if {$tool eq ""} {
        shape "the parameter has no tool"
    }

    if {[layout $row]} {
        set found {}
        set named {}
        if {[huddle type $tool] eq "str"} {
            set named [huddle get_stripped $tool]
        } elseif {[huddle type $tool] eq "mapping" && [huddle keys $tool] eq "magic_area"} {
            set named magic_area
        }
        if {$named ne "magic_area"} {
            lappend found "tool is not magic_area, which $figure needs"
        }
        if {$key ne "area"} {
            lappend found "the spec result is $key, but $figure needs area"
        }
        set cell [dict get $context cell]
        if {$cell ne $bench} {
            if {$cell eq ""} {
                set cell absent
            }
            lappend found "the datasheet's name is $cell, but $figure needs $bench"
        }
        return $found
    }

    if {[huddle type $tool] ne "mapping" || [huddle keys $tool] ne "ngspice"} {
        shape "tool is [shown $tool], not ngspice alone"
    }
    set ngspice [mapping [huddle get $tool ngspice] "tool ngspice"]
    set found {}
    set template [string_of [child $ngspice template] "the template"]
    if {$template ne "$bench.sch"} {
        lappend found "template $template, but $figure needs $bench.sch"
    }
    if {$key ne $measure} {
        lappend found "the spec result is $key, but $figure needs $measure"
    }
    set names {}
    foreach list {variables script_variables} {
        set node [child $ngspice $list]
        if {$node eq ""} {
            continue
        }
        foreach item [items $node "tool $list"] {
            if {[huddle type $item] eq "str"} {
                lappend names [huddle get_stripped $item]
            } elseif {[huddle type $item] ne "null"} {
                shape "tool $list holds [shown $item], which is not a name"
            }
        }
    }
    if {$measure ni $names} {
        lappend found "$measure is not among the tool's variables or script_variables"
    }
    return $found
}

# One of minimum, typical and maximum, as {VALUE GATES}, where VALUE is a
# number, any, or {} when the entry is absent
proc datasheet::entry {result name} {
    set node [child $result $name]
    if {$node eq ""} {
        return {{} 0}
    }
    mapping $node $name
    only_keys $node {value fail} $name
    set value [child $node value]
    if {$value eq ""} {
        shape "$name has no value"
    }
    if {[huddle type $value] eq "str" && [huddle get_stripped $value] eq "any"} {
        set value any
    } else {
        set value [number_of $value "$name value"]
    }
    set gates 1
    set fail [child $node fail]
    if {$fail ne ""} {
        if {[huddle type $fail] ni {true false}} {
            shape "$name fail is [shown $fail], not true or false"
        }
        set gates [expr {[huddle type $fail] eq "true"}]
    }
    return [list $value $gates]
}

proc datasheet::check_bound {row parameter context} {
    lassign [dict get $context result] key result
    only_keys $result {display description unit minimum typical maximum} "spec result $key"
    foreach name {minimum typical maximum} {
        set entries($name) [entry $result $name]
    }
    set found {}

    if {[given $row stretch] eq "true"} {
        foreach bound {min max} {
            if {[dict exists $row $bound]} {
                lappend found "a stretch row with $bound is not handled"
            }
        }
        foreach name {minimum typical maximum} {
            set value [lindex $entries($name) 0]
            if {$value ni {{} any}} {
                lappend found "a stretch row binds nothing, but the datasheet's $name is $value"
            }
        }
        return $found
    }

    if {![dict exists $row min] && ![dict exists $row max]} {
        lappend found "the limits row has no min or max and is not a stretch row"
    }
    foreach {bound name} {min minimum max maximum} {
        lassign $entries($name) value gates
        if {![dict exists $row $bound]} {
            if {$value ni {{} any}} {
                lappend found "the datasheet's $name is $value, but the limits have no $bound"
            }
            continue
        }
        set limit [given $row $bound]
        if {$value eq ""} {
            lappend found "the datasheet has no $name, but the limits have $bound = $limit"
        } elseif {$value eq "any"} {
            lappend found "the datasheet's $name is any, but the limits have $bound = $limit"
        } elseif {double($value) != double($limit)} {
            lappend found "the datasheet's $name is $value, but the limits have $bound = $limit"
        } elseif {!$gates} {
            lappend found "the datasheet's $name has fail: false, so it gates nothing"
        }
    }
    set value [lindex $entries(typical) 0]
    if {$value ni {{} any}} {
        lappend found "the datasheet's typical is $value, but a bound row may have typical any only"
    }
    return $found
}

proc datasheet::check_unit {row parameter context} {
    lassign [dict get $context result] key result
    set node [child $result unit]
    if {$node eq ""} {
        set node [child $parameter unit]
    }
    set unit {}
    if {$node ne ""} {
        set unit [string_of $node "the unit"]
    }
    set wanted [given $row unit]
    if {$unit eq $wanted} {
        return {}
    }
    foreach name {unit wanted} {
        if {[set $name] eq ""} {
            set $name "no unit"
        }
    }
    return [list "the datasheet has $unit, but the limits have $wanted"]
}

# Conditions

proc datasheet::conditions {parameter} {
    set node [child $parameter conditions]
    if {$node eq ""} {
        shape "the parameter has no conditions"
    }
    return [mapping $node "conditions"]
}

# The enumerate list of one condition
proc datasheet::enumerated {parameter name} {
    set node [child [conditions $parameter] $name]
    if {$node eq ""} {
        shape "the parameter has no $name condition"
    }
    mapping $node "the $name condition"
    only_keys $node {display description unit enumerate} "the $name condition"
    set values [child $node enumerate]
    if {$values eq ""} {
        shape "the $name condition has no enumerate"
    }
    return [items $values "the $name enumerate"]
}

proc datasheet::check_conditions {row parameter context} {
    if {[layout $row]} {
        if {[child $parameter conditions] ne ""} {
            return [list "a layout figure takes no conditions, but the parameter has some"]
        }
        return {}
    }
    set found {}
    foreach name [huddle keys [conditions $parameter]] {
        if {$name ni {corner temperature vdd iterations}} {
            lappend found "condition $name has no counterpart in the limits"
        }
    }
    return $found
}

proc datasheet::check_corners {row parameter context} {
    if {[layout $row]} {
        return {}
    }
    set all [dict keys [dict get $context corners]]
    set wanted $all
    if {[dict exists $row corners]} {
        set wanted [given $row corners]
    }
    set found {}
    foreach name $wanted {
        if {$name ni $all} {
            lappend found "$name is not a corner of the limits file"
        }
    }
    set listed {}
    foreach item [enumerated $parameter corner] {
        set name [string_of $item "a corner"]
        if {$name in $listed} {
            lappend found "$name is listed twice"
        }
        lappend listed $name
    }
    foreach name $wanted {
        if {$name ni $listed} {
            lappend found "$name is missing from the datasheet"
        }
    }
    set seen {}
    foreach name $listed {
        if {$name ni $wanted && $name ni $seen} {
            lappend found "$name is extra in the datasheet"
        }
        lappend seen $name
    }
    return $found
}

# The row's values of temp or vdd: its own at, or those of its corners
proc datasheet::wanted_values {row key context} {
    if {[dict exists $row at] && [dict exists [given $row at] $key]} {
        return [dict get [given $row at] $key]
    }
    set corners [dict get $context corners]
    set names [dict keys $corners]
    if {[dict exists $row corners]} {
        set names [given $row corners]
    }
    set values {}
    foreach name $names {
        if {[dict exists $corners $name]} {
            lappend values [dict get $corners $name $key]
        }
    }
    return $values
}

proc datasheet::holds {values value} {
    foreach item $values {
        if {double($item) == double($value)} {
            return 1
        }
    }
    return 0
}

proc datasheet::compare_values {row parameter context key condition} {
    if {[layout $row]} {
        return {}
    }
    set wanted [wanted_values $row $key $context]
    set listed {}
    set found {}
    foreach item [enumerated $parameter $condition] {
        set value [number_of $item "a value of the $condition enumerate"]
        if {[holds $listed $value]} {
            lappend found "$value is listed twice"
        }
        lappend listed $value
    }
    set seen {}
    foreach value $wanted {
        if {![holds $listed $value] && ![holds $seen $value]} {
            lappend found "$value is missing from the datasheet"
        }
        lappend seen $value
    }
    set seen {}
    foreach value $listed {
        if {![holds $wanted $value] && ![holds $seen $value]} {
            lappend found "$value is extra in the datasheet"
        }
        lappend seen $value
    }
    return $found
}

proc datasheet::check_temperatures {row parameter context} {
    return [compare_values $row $parameter $context temp temperature]
}

proc datasheet::check_supplies {row parameter context} {
    return [compare_values $row $parameter $context vdd vdd]
}

# Samples and statistic

# A key of the parameter's ngspice tool, or {} for none
proc datasheet::tool_key {parameter key} {
    return [child [child [child $parameter tool] ngspice] $key]
}

proc datasheet::check_samples {row parameter context} {
    set iterations [child [child $parameter conditions] iterations]
    set collate [tool_key $parameter collate]
    if {![dict exists $row samples]} {
        set found {}
        if {$iterations ne ""} {
            lappend found "the datasheet has an iterations condition, but the limits give no samples"
        }
        if {$collate ne ""} {
            lappend found "the tool collates [shown $collate], but the limits give no samples"
        }
        return $found
    }

    set samples [given $row samples]
    if {$iterations eq ""} {
        return [list "the datasheet has no iterations condition, but the limits have samples = $samples"]
    }
    mapping $iterations "the iterations condition"
    only_keys $iterations {display description unit minimum maximum step stepsize} "the iterations condition"
    set found {}
    foreach {name wanted} [list minimum 1 maximum $samples stepsize 1] {
        set value [number_of [child $iterations $name] "iterations $name"]
        if {double($value) != double($wanted)} {
            lappend found "iterations $name is $value, but samples = $samples needs $wanted"
        }
    }
    set step [string_of [child $iterations step] "iterations step"]
    if {$step ne "linear"} {
        lappend found "iterations step is $step, but samples need linear"
    }
    if {$collate eq "" || [huddle type $collate] ne "str" || [huddle get_stripped $collate] ne "iterations"} {
        lappend found "tool collate is [shown $collate], but samples need iterations"
    }
    return $found
}

proc datasheet::check_statistic {row parameter context} {
    set script [tool_key $parameter script]
    set shown [shown $script none]
    if {![dict exists $row statistic]} {
        if {$script ne ""} {
            return [list "the datasheet runs script $shown, but the limits give no statistic"]
        }
        return {}
    }
    set statistic [given $row statistic]
    if {$statistic ne "3sigma"} {
        return [list "statistic $statistic is not handled"]
    }
    set found {}
    if {![dict exists $row samples]} {
        lappend found "statistic 3sigma without samples is not handled"
    }
    if {$script eq "" || [huddle type $script] ne "str" || [huddle get_stripped $script] ne "three_sigma.py"} {
        lappend found "statistic 3sigma needs script three_sigma.py, but the datasheet has $shown"
    }
    return $found
}

# Whole files

# Every difference as a line, and the count of rows, as a dict of rows and
# differences
proc datasheet::compare {datasheet_file limits_file} {
    set rows [limits::specs $limits_file]
    set corners {}
    foreach corner [corners::read $limits_file] {
        dict set corners [dict get $corner name] $corner
    }
    set tree [load $datasheet_file]

    set found {}
    set cell {}
    set parameters {}
    if {[huddle type $tree] ne "mapping"} {
        lappend found "datasheet: shape: the file is not a YAML mapping"
    } else {
        set node [child $tree name]
        if {$node ne "" && [huddle type $node] eq "str"} {
            set cell [huddle get_stripped $node]
        }
        set parameters [child $tree parameters]
        if {$parameters eq "" || [huddle type $parameters] ne "mapping"} {
            lappend found "datasheet: shape: no parameters mapping"
            set parameters {}
        }
    }

    set names {}
    foreach row $rows {
        set keys [dict get $row keys]
        set name [given $keys name]
        lappend names $name
        set parameter [child $parameters $name]
        if {$parameter eq ""} {
            lappend found "$name: row: missing from the datasheet"
            continue
        }
        if {[huddle type $parameter] ne "mapping"} {
            lappend found "$name: shape: the parameter is not a mapping"
            continue
        }
        set context [dict create corners $corners cell $cell]
        set aspects {row conditions corners temperatures supplies samples statistic}
        if {[catch {result $parameter} result options]} {
            if {[dict get $options -errorcode] ne {DATASHEET SHAPE}} {
                return -options $options $result
            }
            lappend found "$name: spec: $result"
        } else {
            dict set context result $result
            set aspects [linsert $aspects 1 figure bound unit]
        }
        foreach aspect $aspects {
            if {[catch {check_$aspect $keys $parameter $context} texts options]} {
                if {[dict get $options -errorcode] ne {DATASHEET SHAPE}} {
                    return -options $options $texts
                }
                set texts [list $texts]
            }
            foreach text $texts {
                lappend found "$name: $aspect: $text"
            }
        }
    }

    if {$parameters ne ""} {
        foreach name [huddle keys $parameters] {
            if {$name ni $names} {
                lappend found "$name: row: the datasheet has this parameter, but the limits have no such row"
            }
        }
    }
    return [dict create rows [llength $rows] differences $found]
}

proc datasheet::differences {datasheet_file limits_file} {
    return [dict get [compare $datasheet_file $limits_file] differences]
}

# Exits 1 on a difference and 2 when a file cannot be read
proc datasheet::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh cace/datasheet.tcl DATASHEET LIMITS"
        exit 2
    }
    lassign $arguments datasheet_file limits_file
    if {[catch {compare $datasheet_file $limits_file} outcome options]} {
        if {[lindex [dict get $options -errorcode] 0] in {DATASHEET LIMITS CORNERS}} {
            puts stderr $outcome
        } else {
            puts stderr "the check stopped: [dict get $options -errorinfo]"
        }
        exit 2
    }
    set found [dict get $outcome differences]
    if {[llength $found]} {
        puts [join $found \n]
        exit 1
    }
    puts "[dict get $outcome rows] rows of $limits_file agree with $datasheet_file"
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $datasheet::script} {
    datasheet::main $::argv
}
