# Simulation corners from a signoff limits file, and the kit's model header for each

if {[info commands ::limits::read] eq ""} {
    source [file join [file dirname [file normalize [info script]]] limits.tcl]
}

namespace eval corners {
    variable processes {tt ss ff sf fs}
    variable keys {name process vdd temp res cap}
}

proc corners::fail {file line message} {
    if {$line eq ""} {
        return -code error -errorcode CORNERS "$file: $message"
    }
    return -code error -errorcode CORNERS "$file:$line: $message"
}

# Check one [[corner]] table and give it its defaults
proc corners::finish {file corner} {
    set line [dict get $corner line]
    if {![dict exists $corner name]} {
        fail $file $line "corner has no name"
    }
    set name [dict get $corner name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            fail $file $line "corner $name has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typical
        }
    }

    # The kit has rescap files only for both passives typical or both at an
    # extreme, so a corner moving only one of them is refused here.
    if {([dict get $corner res] eq "typical") != ([dict get $corner cap] eq "typical")} {
        fail $file $line "corner $name: give res and cap both, as high or low"
    }
    return $corner
}

proc corners::read {file} {
    variable keys
    variable processes
    if {[catch {limits::read $file} tables]} {
        return -code error -errorcode CORNERS $tables
    }
    set found {}
    foreach table $tables {
        if {[dict get $table table] ne "corner"} {
            continue
        }
        set corner [dict create line [dict get $table line]]
        dict for {key value} [dict get $table keys] {
            set row [dict get $table lines $key]
            if {$key ni $keys} {
                fail $file $row "a corner takes only $keys, not $key"
            }
            lassign $value kind value
            set wanted [expr {$key in {vdd temp} ? "number" : "string"}]
            if {$kind ne $wanted} {
                fail $file $row "$key must be a $wanted, not [limits::plain [list $kind $value]]"
            }
            if {$key eq "process" && $value ni $processes} {
                fail $file $row "process $value is not one of $processes"
            }
            if {$key in {res cap} && $value ni {high low}} {
                fail $file $row "$key $value is not high or low"
            }
            dict set corner $key $value
        }
        lappend found [finish $file $corner]
    }

    # Whole file
    if {![llength $found]} {
        fail $file "" "no \[\[corner\]\] table"
    }
    set names {}
    set corners {}
    foreach corner $found {
        set name [dict get $corner name]
        if {$name in $names} {
            fail $file [dict get $corner line] "corner $name given twice"
        }
        lappend names $name
        lappend corners [dict remove $corner line]
    }
    return $corners
}

proc corners::header {corner temp vdd} {
    global env
    variable processes
    set parameter [dict create typical nom high high low low]
    foreach {key choices} [list process $processes res [dict keys $parameter] cap [dict keys $parameter]] {
        if {![dict exists $corner $key] || [dict get $corner $key] ni $choices} {
            error "corner needs a $key of $choices: $corner"
        }
    }
    foreach {label value} [list temperature $temp supply $vdd] {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$label is not a number: $value"
        }
    }
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set, so the kit's models cannot be found"
        }
    }

    # Files of the kit
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set combined [file join $env(PDK_ROOT) $env(PDK) libs.tech combined]
    set files {}
    foreach name [list parameters_fet_$process parameters_res_[dict get $parameter $res] \
            parameters_cap_[dict get $parameter $cap] models_global models_fet models_bjt \
            models_diodes models_resistors models_capacitors] {
        lappend files [file join $combined continuous $name.spice]
    }
    lappend files [file join $combined corners $process.spice]
    lappend files [file join $combined corners $process specialized_cells.spice]
    lappend files [file join $combined rescap res_${res}__cap_$cap.spice]
    lappend files [file join $combined rescap res_${res}__cap_${cap}__lin.spice]
    foreach path $files {
        if {![file isfile $path]} {
            error "kit $env(PDK) has no model file $path"
        }
    }

    # Header text
    set title "* run at $process, [format %g $vdd] V, [format %g $temp] C"
    if {$res ne "typical"} {
        append title ", res $res, cap $cap"
    }
    set lines [list $title]
    foreach name {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $name"
    }
    foreach path $files {
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]\n
}

# The header under the options that signoff writes for the driver's
# configuration ([spice] options = "klu")
proc corners::kit_header {corner temp vdd} {
    set header [header $corner $temp $vdd]
    if {[string first ".option seed=1\n" $header] < 0} {
        error "the header sets no seed option"
    }
    return [string map [list ".option seed=1\n" ".option seed=1 klu\n"] $header]
}
