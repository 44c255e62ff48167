# Simulation corners from a signoff limits file, and the kit's model header for each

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

# A TOML string or number, as {kind text}; a comment may follow it
proc corners::value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> body]} {
        return [list string [subst -nocommands -novariables $body]]
    }
    if {[regexp {^'([^']*)'\s*(?:#.*)?$} $text -> body]} {
        return [list string $body]
    }
    if {[regexp {^([-+]?\d[\d_]*(?:\.\d[\d_]*)?(?:[eE][-+]?\d+)?)\s*(?:#.*)?$} $text -> digits]} {
        return [list number [string trimleft [string map {_ {}} $digits] +]]
    }
    return {}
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
    if {![file isfile $file]} {
        fail $file "" "limits file not found"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    # Tables
    set found {}
    set corner {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set trimmed [string trim $line]
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]\s*(?:#.*)?$} $trimmed -> table]
                || [regexp {^\[\s*([\w.-]+)\s*\]\s*(?:#.*)?$} $trimmed -> table]} {
            if {$corner ne ""} {
                lappend found [finish $file $corner]
            }
            set corner {}
            if {[string match corner.* $table]} {
                fail $file $row "corner subtables are not handled: $trimmed"
            }
            if {$table eq "corner" && [string match {\[\[*} $trimmed]} {
                set corner [dict create line $row]
            }
            continue
        }
        if {$corner eq "" || $trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        # Keys of one corner
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $trimmed -> key given]} {
            fail $file $row "not a key = value line: $trimmed"
        }
        if {$key ni $keys} {
            fail $file $row "a corner takes only $keys, not $key"
        }
        if {[dict exists $corner $key]} {
            fail $file $row "$key given twice"
        }
        set value [value $given]
        if {$value eq ""} {
            fail $file $row "$key is not a string or a number: $given"
        }
        lassign $value kind value
        set wanted [expr {$key in {vdd temp} ? "number" : "string"}]
        if {$kind ne $wanted} {
            fail $file $row "$key must be a $wanted, not $given"
        }
        if {$key eq "process" && $value ni $processes} {
            fail $file $row "process $value is not one of $processes"
        }
        if {$key in {res cap} && $value ni {high low}} {
            fail $file $row "$key $value is not high or low"
        }
        dict set corner $key $value
    }
    if {$corner ne ""} {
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
