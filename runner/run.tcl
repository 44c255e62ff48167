# The datasheet's rows run with plain ngspice, for a machine without CACE
#
#   tclsh runner/run.tcl [options] [DATASHEET]
#
#   --netlist PATH      the driver's netlist (default: the schematic's)
#   --parameter NAME    only this row; may be given again
#   --condition K=V,..  these values of condition K in every row run
#   --workers N         runs at once (default: the cores)
#   --points N          the step-count limit of every analysis (default 50000)
#   --out FOLDER        where the runs go (default: build/runner)
#
# Each run is one condition set of one row: its testbench is filled in as CACE
# fills it in, netlisted by xschem in batch and simulated in a folder of its
# own. The runner prints the figures beside their limits and judges nothing.

source [file join [file dirname [file normalize [info script]]] pool.tcl]
source [file join $pool::root cace units.tcl]
package require yaml
package require math::statistics

namespace eval runner {
    variable top_keys {name description PDK cace_format authorship paths pins default_conditions parameters}
    variable parameter_keys {display description spec tool conditions plot variables}
    variable ngspice_keys {template format suffix variables spiceinit_path collate script script_variables jobs}
    variable condition_keys {display description unit typical minimum maximum enumerate step stepsize}
    variable reserved {root templates simpath filename N DUT_path DUT_name PDK_ROOT PDK netlist_source jobs}
    variable scripts {three_sigma.py}
    variable options {netlist {} parameter {} condition {} workers {} points 50000 out build/runner}
}

proc runner::stop {message} {
    return -code error -errorcode RUNNER $message
}

proc runner::known {keys allowed what} {
    foreach key $keys {
        if {$key ni $allowed} {
            stop "$what has an unknown key: $key"
        }
    }
}

# The datasheet, with every key checked that the runner reads
proc runner::datasheet {path} {
    variable top_keys
    variable parameter_keys
    variable ngspice_keys
    variable condition_keys
    if {![file isfile $path]} {
        stop "no datasheet $path"
    }
    if {[catch {yaml::yaml2dict [pool::read_file $path]} sheet] || [llength $sheet] % 2} {
        stop "$path is not readable as YAML: [lindex [split $sheet \n] 0]"
    }
    known [dict keys $sheet] $top_keys $path
    foreach key {name paths parameters} {
        if {![dict exists $sheet $key]} {
            stop "$path has no $key"
        }
    }
    dict for {name condition} [dict get $sheet default_conditions] {
        known [dict keys $condition] $condition_keys "default condition $name"
    }
    dict for {name parameter} [dict get $sheet parameters] {
        if {[llength $parameter] % 2} {
            stop "row $name is not a mapping"
        }
        known [dict keys $parameter] $parameter_keys "row $name"
        if {![dict exists $parameter tool]} {
            stop "row $name has no tool"
        }
        set tool [dict get $parameter tool]
        if {[llength $tool] == 2 && [lindex $tool 0] eq "ngspice"} {
            known [dict keys [lindex $tool 1]] $ngspice_keys "the ngspice tool of row $name"
        }
        if {[dict exists $parameter conditions]} {
            dict for {key condition} [dict get $parameter conditions] {
                known [dict keys $condition] $condition_keys "condition $key of row $name"
            }
        }
    }
    return $sheet
}

# The values of one condition: a list, a linear range or a typical value
proc runner::condition_values {what condition} {
    if {[dict exists $condition enumerate]} {
        set values [dict get $condition enumerate]
    } elseif {[dict exists $condition minimum] && [dict exists $condition maximum]} {
        set step [expr {[dict exists $condition step] ? [dict get $condition step] : "linear"}]
        if {$step ne "linear"} {
            stop "$what steps $step, not linear"
        }
        set low [dict get $condition minimum]
        set high [dict get $condition maximum]
        set size [expr {[dict exists $condition stepsize] ? [dict get $condition stepsize] : 1}]
        foreach number [list $low $high $size] {
            if {![string is double -strict $number]} {
                stop "$what has a range bound '$number' that is not a number"
            }
        }
        if {$size <= 0 || $high < $low} {
            stop "$what runs from $low to $high by $size"
        }
        set whole [expr {[string is wide -strict $low] && [string is wide -strict $size]}]
        set values {}
        for {set count 0} {$low + $count * $size <= $high + 1e-9 * abs($size)} {incr count} {
            set value [expr {$low + $count * $size}]
            lappend values [expr {$whole ? $value : double($value)}]
        }
    } elseif {[dict exists $condition typical]} {
        set values [list [dict get $condition typical]]
    } else {
        stop "$what has no value"
    }
    if {![llength $values]} {
        stop "$what has no value"
    }
    return $values
}

# The placeholders of a testbench: CACE{name}, written CACE\{name\} in xschem
proc runner::placeholders {text} {
    set names {}
    foreach {match name} [regexp -all -inline {CACE\\?\{([^\\\}]+)\\?\}} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# A testbench's text with its placeholders filled in from the values and its
# CACE[...] expressions worked out
proc runner::fill {text values what} {
    foreach name [placeholders $text] {
        set default {}
        set key $name
        regexp {^([^=]+)=(.*)$} $name -> key default
        if {[dict exists $values $key]} {
            set value [dict get $values $key]
        } elseif {$default ne ""} {
            set value $default
        } else {
            stop "$what uses CACE{$name}, which cannot be filled in"
        }
        set text [string map [list "CACE\\\{$name\\\}" $value "CACE\{$name\}" $value] $text]
    }
    while {[regexp -indices {CACE\[([^\[\]]*)\]} $text whole inner]} {
        set expression [string range $text {*}$inner]
        if {![regexp {^[-+*/%() .,0-9eEa-z_]*$} $expression]
                || [regexp {[a-z_]+} [regsub -all {\m(floor|ceil|abs|round|sqrt|min|max)\(|\d[eE][-+]?\d} $expression ""]]} {
            stop "$what has an expression the runner cannot work out: CACE\[$expression\]"
        }
        if {[catch {expr $expression} result]} {
            stop "$what has an expression that fails: CACE\[$expression\]: $result"
        }
        if {[regexp {\m(floor|ceil|round)\(} $expression] && $result == floor($result)} {
            set result [expr {wide($result)}]
        }
        set text [string replace $text {*}$whole $result]
    }
    return $text
}

# Every condition set of one row, as a list of dicts of condition to value
proc runner::condition_sets {sheet name parameter template overrides} {
    set used {}
    foreach placeholder [placeholders $template] {
        set key [lindex [split $placeholder =] 0]
        if {$key ni $::runner::reserved} {
            lappend used $key
        }
    }
    set sets [list {}]
    foreach key $used {
        if {[dict exists $overrides $key]} {
            set values [dict get $overrides $key]
        } elseif {[dict exists $parameter conditions $key]} {
            set values [condition_values "condition $key of row $name" [dict get $parameter conditions $key]]
        } elseif {[dict exists $sheet default_conditions $key]} {
            set values [condition_values "default condition $key" [dict get $sheet default_conditions $key]]
        } elseif {[string first = $key] < 0} {
            continue
        }
        set next {}
        foreach set $sets {
            foreach value $values {
                lappend next [dict replace $set $key $value]
            }
        }
        set sets $next
    }
    return $sets
}

proc runner::words {conditions} {
    set words {}
    dict for {key value} $conditions {
        lappend words $key=$value
    }
    return [join $words " "]
}

# xschem's netlist of one filled-in testbench, in the run's folder
proc runner::netlist {folder name text} {
    global env
    file mkdir $folder
    pool::write [file join $folder $name.sch] $text
    pool::write [file join $folder txdriver.sym] \
        [string map {type=subcircuit type=primitive} [pool::read_file [file join $pool::root xschem txdriver.sym]]]
    set rc [file join $pool::root xschem xschemrc]
    set status [catch {exec env --chdir=$folder xschem -n -s -r -x -q --rcfile $rc \
        -o $folder -N $name.spice $name.sch </dev/null 2>@1} output]
    set path [file join $folder $name.spice]
    if {$status || ![file isfile $path]} {
        stop "xschem wrote no netlist of $folder/$name.sch: $output"
    }
    set deck [pool::read_file $path]
    if {[string first "IS MISSING" $deck] >= 0 || [regexp -line {^\?$} $deck]} {
        stop "xschem's netlist of $folder/$name.sch misses a symbol or a tcleval result"
    }
    return $deck
}

# The figures that one run wrote for CACE, by variable name, or an error
proc runner::figures {run variables limit} {
    set log [dict get $run log]
    if {[dict get $run status] ne "ok"} {
        return [list error "ngspice failed (see [dict get $run folder]/run.log)"]
    }
    foreach {line count} [regexp -all -inline -line {^No\. of Data Rows\s*:\s*(\d+)} $log] {
        if {$count >= $limit} {
            return [list error "an analysis reached the step-count limit of $limit points"]
        }
    }
    set path [dict get $run data]
    if {![file isfile $path]} {
        return [list error "the run printed no figure"]
    }
    set fields [regexp -all -inline {\S+} [pool::read_file $path]]
    if {[llength $fields] != [llength $variables]} {
        return [list error "the run printed [llength $fields] figures for [llength $variables] variables"]
    }
    set figures {}
    foreach field $fields variable $variables {
        if {![string is double -strict $field] || ![expr {$field == $field}]} {
            return [list error "the run printed a figure that cannot be read: $field"]
        }
        if {$variable ne "" && $variable ne "null"} {
            dict set figures $variable $field
        }
    }
    return [list ok $figures]
}

# The runs of one row, filled in and netlisted; returns the jobs and their runs
proc runner::prepare {sheet name parameter netlist out overrides} {
    variable scripts
    set tool [dict get $parameter tool]
    if {[llength $tool] != 2 || [lindex $tool 0] ne "ngspice"} {
        return {}
    }
    set tool [lindex $tool 1]
    set templates [file join $pool::root [dict get $sheet paths templates]]
    set template [file join $templates [dict get $tool template]]
    if {![file isfile $template]} {
        stop "row $name: no testbench $template"
    }
    if {[dict exists $tool script] && [dict get $tool script] ni $scripts} {
        stop "row $name: the runner cannot run the script [dict get $tool script]"
    }
    set text [pool::read_file $template]
    set base [file rootname [file tail $template]]
    set runs {}
    set index 0
    foreach conditions [condition_sets $sheet $name $parameter $text $overrides] {
        set folder [file normalize [file join $out $name run_$index]]
        file delete -force $folder
        set values [dict merge $conditions [dict create \
            root $pool::root templates $templates simpath $folder filename $base N 0 \
            DUT_path $netlist DUT_name [dict get $sheet name] PDK_ROOT $::env(PDK_ROOT) \
            PDK $::env(PDK) netlist_source runner jobs 1]]
        set deck [netlist $folder $base [fill $text $values "row $name, $base.sch"]]
        lappend runs [dict create name $name index $index conditions $conditions \
            folder [file join $folder ngspice] data [file join $folder ${base}_0[dict get $tool suffix]] deck $deck]
        incr index
    }
    return $runs
}

proc runner::worst_words {figures} {
    set low [lindex [lsort -real -index 1 $figures] 0]
    set high [lindex [lsort -real -index 1 $figures] end]
    return [list $low $high]
}

proc runner::number {value} {
    return [format %.5g $value]
}

proc runner::main {arguments} {
    variable options
    global env
    set settings $options
    set datasheet [file join $pool::root cace txdriver.yaml]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            --netlist - --workers - --points - --out {
                if {![llength $arguments]} {
                    stop "$word needs a value"
                }
                set arguments [lassign $arguments value]
                dict set settings [string range $word 2 end] $value
            }
            --parameter {
                set arguments [lassign $arguments value]
                dict lappend settings parameter $value
            }
            --condition {
                set arguments [lassign $arguments value]
                if {![regexp {^(\w+)=(.+)$} $value -> key list]} {
                    stop "--condition takes KEY=VALUE,VALUE..., not '$value'"
                }
                dict set settings condition $key [split $list ,]
            }
            -* {stop "unknown option $word"}
            default {set datasheet $word}
        }
    }
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)] || $env($name) eq ""} {
            stop "$name is not set"
        }
    }
    set points [dict get $settings points]
    if {![string is integer -strict $points] || $points < 1} {
        stop "--points takes a whole number, not '$points'"
    }
    set netlist [dict get $settings netlist]
    if {$netlist eq ""} {
        set netlist [file join $pool::root build driver txdriver.spice]
    }
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} {
        stop "no netlist $netlist"
    }
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        set env(HOME) [file normalize [file join [dict get $settings out] home]]
    }
    file mkdir [file join $env(HOME) .xschem]

    set sheet [datasheet $datasheet]
    set parameters [dict get $sheet parameters]
    foreach name [dict get $settings parameter] {
        if {![dict exists $parameters $name]} {
            stop "the datasheet has no row $name"
        }
    }
    set out [file normalize [dict get $settings out]]
    file mkdir $out

    # Every run of every row, netlisted before any simulation
    set runs {}
    set skipped {}
    dict for {name parameter} $parameters {
        if {[llength [dict get $settings parameter]] && $name ni [dict get $settings parameter]} {
            continue
        }
        set prepared [prepare $sheet $name $parameter $netlist $out [dict get $settings condition]]
        if {![llength $prepared]} {
            lappend skipped $name
        }
        lappend runs {*}$prepared
    }
    if {![llength $runs]} {
        stop "no row to run"
    }

    # Simulation, a progress line for each finished run
    set jobs {}
    foreach run $runs {
        lappend jobs [list [dict get $run name]/[dict get $run index] [dict get $run folder] [dict get $run deck]]
    }
    set ::runner::finished 0
    set ::runner::all [llength $jobs]
    set ::runner::by_job {}
    foreach run $runs {
        dict set ::runner::by_job [dict get $run name]/[dict get $run index] $run
    }
    set results [pool::run $jobs [dict get $settings workers] [list runner::progress $sheet $points]]

    # Figures beside their limits
    set failed 0
    set table {}
    set csv [list "row,result,conditions,value,unit"]
    dict for {name parameter} $parameters {
        if {$name in $skipped} {
            lappend table [list $name - "not run: the [dict get $parameter tool] tool is CACE's"]
            continue
        }
        set mine {}
        foreach run $runs {
            if {[dict get $run name] eq $name} {
                lappend mine $run
            }
        }
        if {![llength $mine]} {
            continue
        }
        lassign [row_figures $sheet $name $parameter $mine $results $points] figures errors
        incr failed [llength $errors]
        foreach error $errors {
            puts "error: $name: $error"
        }
        dict for {result spec} [dict get $parameter spec] {
            set unit [dict get $spec unit]
            set list {}
            foreach entry $figures {
                lassign $entry conditions values
                if {[dict exists $values $result]} {
                    set value [expr {[dict get $values $result] / [units::scale $unit]}]
                    lappend list [list $conditions $value]
                    lappend csv "$name,$result,\"[words $conditions]\",[format %.6g $value],$unit"
                }
            }
            lappend table [list $name $result [summary $spec $unit $list [llength $errors]]]
        }
    }
    pool::write [file join $out values.csv] [join $csv \n]\n
    set lines [list "| row | result | min limit | min | median | max limit | max | points |" "|---|---|---|---|---|---|---|---|"]
    foreach entry $table {
        lassign $entry name result cells
        lappend lines "| $name | $result | [join $cells { | }] |"
    }
    pool::write [file join $out table.md] [join $lines \n]\n
    puts [join $lines \n]
    if {$failed} {
        stop "$failed runs ended in an error"
    }
}

# One finished run: its figures, printed at once
proc runner::progress {sheet limit name result done total} {
    set run [dict get $::runner::by_job $name]
    set parameter [dict get $sheet parameters [dict get $run name]]
    set tool [lindex [dict get $parameter tool] 1]
    set run [dict merge $run $result [dict create data [dict get $run data]]]
    lassign [figures $run [dict get $tool variables] $limit] status figures
    if {$status eq "ok"} {
        set words {}
        dict for {variable value} $figures {
            if {[dict exists $parameter spec $variable unit]} {
                set unit [dict get $parameter spec $variable unit]
                lappend words "$variable=[number [expr {$value / [units::scale $unit]}]] $unit"
            } else {
                lappend words "$variable=[number $value]"
            }
        }
        set said [join $words " "]
    } else {
        set said "error: $figures"
    }
    puts "$done of $total: [dict get $run name] [words [dict get $run conditions]]: $said"
    flush stdout
}

# The figures of one row's runs, with its statistic where it has one, and the
# errors of its runs
proc runner::row_figures {sheet name parameter runs results limit} {
    set tool [lindex [dict get $parameter tool] 1]
    set figures {}
    set errors {}
    foreach run $runs {
        set job [dict get $run name]/[dict get $run index]
        set run [dict merge $run [dict get $results $job] [dict create data [dict get $run data]]]
        lassign [figures $run [dict get $tool variables] $limit] status values
        if {$status ne "ok"} {
            lappend errors "[words [dict get $run conditions]]: $values"
            continue
        }
        lappend figures [list [dict get $run conditions] $values]
    }
    if {![dict exists $tool collate]} {
        return [list $figures $errors]
    }

    # Samples collated over the condition, and the script's statistic
    set collate [dict get $tool collate]
    set inputs {}
    foreach variable [dict get $tool variables] {
        if {$variable ne "" && $variable ne "null"} {
            lappend inputs $variable
        }
    }
    set outputs [dict get $tool script_variables]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        stop "row $name: the statistic takes one variable and gives one, not $inputs and $outputs"
    }
    set groups {}
    foreach entry $figures {
        lassign $entry conditions values
        dict lappend groups [dict remove $conditions $collate] [dict get $values $inputs]
    }
    set collated {}
    dict for {conditions samples} $groups {
        if {[llength $samples] < 2} {
            lappend errors "[words $conditions]: [llength $samples] samples, too few for a sigma"
            continue
        }
        set mean [math::statistics::mean $samples]
        set sigma [math::statistics::stdev $samples]
        lappend collated [list $conditions [dict create $outputs [expr {$mean - 3 * $sigma}]]]
    }
    return [list $collated $errors]
}

# The cells of one result's line: limits, least, median, greatest and count
proc runner::summary {spec unit figures errors} {
    set limit {}
    foreach key {minimum maximum} {
        set text —
        if {[dict exists $spec $key value] && [dict get $spec $key value] ne "any"} {
            set text "[dict get $spec $key value] $unit"
        }
        dict set limit $key $text
    }
    if {![llength $figures]} {
        return [list [dict get $limit minimum] "error" "" [dict get $limit maximum] "error" "0, $errors errors"]
    }
    set values [lsort -real [lmap entry $figures {lindex $entry 1}]]
    lassign [worst_words $figures] low high
    set count [llength $values]
    set middle [expr {$count % 2 ? [lindex $values [expr {$count / 2}]]
        : ([lindex $values [expr {$count / 2 - 1}]] + [lindex $values [expr {$count / 2}]]) / 2.0}]
    set points "$count"
    if {$errors} {
        append points ", $errors errors"
    }
    return [list [dict get $limit minimum] "[number [lindex $low 1]] $unit ([words [lindex $low 0]])" \
        "[number $middle] $unit" [dict get $limit maximum] "[number [lindex $high 1]] $unit ([words [lindex $high 0]])" $points]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {runner::main $argv} message]} {
        puts stderr "runner: $message"
        exit 1
    }
}
