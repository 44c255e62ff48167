# Writes the list of the kit's process Monte Carlo terms, one draw per sample
#
#   tclsh benches/process_list.tcl [OUT]     default benches/process.list
#
# Reads the continuous parameter files of the typical corner and the global
# model file under $PDK_ROOT/$PDK.

source [file join [file dirname [file dirname [file normalize [info script]]]] runner pool.tcl]

namespace eval process {
    variable files {
        fet    parameters_fet_tt.spice
        res    parameters_res_nom.spice
        cap    parameters_cap_nom.spice
        global models_global.spice
    }

    # The models comment out the oxide's delta, so these cannot act
    variable not_varied {sw_tox_lv_mc sw_tox_hv_mc}
}

proc process::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

# The Monte Carlo tail of a parameter line: its kind and sigma. The kit writes
# a relative spread as GAUSS(0, r, 1), which is zero as written, and a log-normal
# one as EXP(AGAUSS(0, s, 1)), which adds about one to the nominal.
proc process::tail {text what} {
    set text [string map {" " ""} $text]
    if {[regexp {^EXP\(AGAUSS\(0,([^,]+),1\)\)$} $text -> sigma]} {
        return [list lognormal [number $sigma "sigma of $what"]]
    }
    if {[regexp {^AGAUSS\(0,([^,]+),1\)$} $text -> sigma]} {
        return [list absolute [number $sigma "sigma of $what"]]
    }
    if {[regexp {^GAUSS\(0,([^,]+),1\)$} $text -> sigma]} {
        return [list relative [number $sigma "sigma of $what"]]
    }
    error "$what has a Monte Carlo term of unknown form: $text"
}

# A parameter line with a Monte Carlo tail, as name, nominal, corner offset
# and tail; empty for any other line
proc process::parameter_line {line what} {
    if {[string first MC_PR_SWITCH $line] < 0 || [string match {\**} $line]} {
        return {}
    }
    if {![regexp {^\.param\s+(\w+)\s*=\s*\{([^+\}]+)\+corner_factor\*([^\}]+)\}\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*(.+)$} \
            [string trim $line] -> name nominal offset tail]} {
        error "$what is garbled: $line"
    }
    number $nominal "nominal of $name in $what"
    number $offset "corner offset of $name in $what"
    return [list $name $nominal $offset $tail]
}

# Terms of a parameter file: name, nominal, kind and sigma
proc process::parameter_terms {text path} {
    set terms {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set parts [parameter_line $line "$path line $row"]
        if {[llength $parts]} {
            lassign $parts name nominal offset tail
            lappend terms [list $name $nominal {*}[tail $tail "$name in $path"]]
        }
    }
    if {![llength $terms]} {
        error "$path holds no Monte Carlo term"
    }
    return $terms
}

# Terms of the global model file: the *_mc parameters of its .param block
# with the sigmas of its commented statistics block
proc process::global_terms {text path} {
    variable not_varied
    set sigmas {}
    foreach {line name sigma percent} [regexp -all -inline -line \
            {^\*\s+vary\s+(\w+)\s+dist=gauss\s+std=(\S+)\*process_mc_factor(\s+percent=yes)?\s*$} $text] {
        dict set sigmas $name [list [number $sigma "sigma of $name in $path"] [expr {$percent ne ""}]]
    }
    if {![dict size $sigmas]} {
        error "$path has no statistics block"
    }
    set terms {}
    foreach {line name nominal} [regexp -all -inline -line {^\+\s*(\w+_mc)\s*=\s*(\S+)\s*$} $text] {
        number $nominal "nominal of $name in $path"
        if {$name in $not_varied} {
            continue
        }
        if {![dict exists $sigmas $name]} {
            error "$name in $path has no sigma in the statistics block"
        }
        lassign [dict get $sigmas $name] sigma percent
        if {$percent} {
            lappend terms [list $name $nominal relative [expr {$sigma / 100.0}]]
        } else {
            lappend terms [list $name $nominal absolute $sigma]
        }
    }
    if {![llength $terms]} {
        error "$path holds no *_mc parameter"
    }
    return $terms
}

# Every term of the kit, as lines of the list
proc process::terms {folder} {
    variable files
    set lines {}
    foreach {key name} $files {
        set path [file join $folder $name]
        set text [pool::read_file $path]
        if {$key eq "global"} {
            set terms [global_terms $text $path]
        } else {
            set terms [parameter_terms $text $path]
        }
        foreach term $terms {
            lassign $term parameter nominal kind sigma
            lappend lines [format "%-45s %-6s %-12s %-9s %s" $parameter $key $nominal $kind $sigma]
        }
    }
    return $lines
}

proc process::main {arguments} {
    global env
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set, so the kit's files cannot be found"
        }
    }
    set out [expr {[llength $arguments] ? [lindex $arguments 0] : "benches/process.list"}]
    set folder [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous]
    set lines [list \
        "# Process Monte Carlo terms of $env(PDK) at the typical corner, drawn once a" \
        "# sample by benches/mc.tcl: name, file, nominal, kind and sigma. A relative" \
        "# sigma is a fraction of the nominal, and a log-normal one multiplies it by" \
        "# exp(sigma z). Gate oxide thickness is not varied, because the models comment" \
        "# out its delta. Generated by benches/process_list.tcl from the kit's" \
        "# continuous parameter files and models_global.spice; do not edit." \
        {*}[terms $folder]]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {process::main $argv} message]} {
        puts stderr "process_list: $message"
        exit 1
    }
}
