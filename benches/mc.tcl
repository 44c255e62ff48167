# One Monte Carlo sample of the driver: the process draw and the mc deck
#
#   tclsh benches/mc.tcl          run by signoff as the mc bench's command
#
# signoff's header turns mismatch on and seeds it, but leaves the kit's process
# switch off, and the kit's process terms cannot be drawn once a sample from a
# deck. So each sample gets its own copies of the kit files that hold those
# terms, with every term of benches/process.list set to a value drawn from
# SIGNOFF_SEED, and the deck includes the copies in their place.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] runner pool.tcl]
source [file join $here process_list.tcl]

namespace eval draw {
    variable list [file join $::here process.list]
    variable deck [file join $::here mc.sp]
    variable figures {gain_db idd_ma}
    variable state 0
    variable mask 0xFFFFFFFFFFFFFFFF
}

# The list: a dict of name to file, nominal, kind and sigma, in list order
proc draw::terms {path} {
    set terms [dict create]
    set row 0
    foreach line [split [pool::read_file $path] \n] {
        incr row
        if {[string trim $line] eq "" || [string match {#*} $line]} {
            continue
        }
        if {[llength $line] != 5} {
            error "$path line $row is garbled: $line"
        }
        lassign $line name key nominal kind sigma
        if {$key ni {fet res cap global}} {
            error "$path line $row names no kit file: $key"
        }
        if {$kind ni {absolute relative lognormal}} {
            error "$path line $row has no kind of spread: $kind"
        }
        process::number $nominal "nominal on $path line $row"
        process::number $sigma "sigma on $path line $row"
        if {$sigma <= 0} {
            error "$path line $row has a sigma of $sigma"
        }
        if {[dict exists $terms $name]} {
            error "$path names $name twice"
        }
        dict set terms $name [list $key $nominal $kind $sigma]
    }
    if {![dict size $terms]} {
        error "$path holds no term"
    }
    return $terms
}

# Standard normal numbers from the seed: splitmix64 and Box-Muller
proc draw::seed {seed} {
    variable state
    if {![string is wide -strict $seed] || $seed < 0} {
        error "seed is not a whole number: '$seed'"
    }
    set state $seed
}

proc draw::next {} {
    variable state
    variable mask
    set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
    set z [expr {(($state ^ ($state >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

proc draw::uniform {} {
    return [expr {(([next] >> 11) + 0.5) / 9007199254740992.0}]
}

proc draw::normal {} {
    set radius [expr {sqrt(-2 * log([uniform]))}]
    return [expr {$radius * cos(2 * acos(-1) * [uniform])}]
}

# The value of a term at standard draw z, from its nominal N
proc draw::value {kind sigma nominal z} {
    switch -- $kind {
        absolute {return [expr {$nominal + $sigma * $z}]}
        relative {return [expr {$nominal * (1 + $sigma * $z)}]}
        lognormal {return [expr {$nominal * exp($sigma * $z)}]}
    }
    error "no kind of spread $kind"
}

# A dict of name to standard draw, one for each term in list order
proc draw::draws {terms seed} {
    seed $seed
    set draws [dict create]
    foreach name [dict keys $terms] {
        dict set draws $name [normal]
    }
    return $draws
}

# A copy of a kit file with every listed term of its key set to its draw.
# Every Monte Carlo term in the file must be listed, and every listed term of
# the key must be found once.
proc draw::rewrite {text key path terms draws} {
    set lines {}
    set done {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {$key eq "global"} {
            if {[regexp {^\+\s*(\w+_mc)\s*=\s*(\S+)\s*$} $line -> name nominal]
                    && ![dict exists $terms $name] && $name ni $process::not_varied} {
                error "$path line $row holds $name, which the list does not draw"
            }
            if {[regexp {^\+\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name nominal]
                    && [dict exists $terms $name]} {
                lassign [dict get $terms $name] listed_key listed kind sigma
                set value [value $kind $sigma $nominal [dict get $draws $name]]
                set line [format "+ %s = %.10g" $name $value]
                lappend done $name
            }
        } else {
            set parts [process::parameter_line $line "$path line $row"]
            if {[llength $parts]} {
                lassign $parts name nominal offset tail
                if {![dict exists $terms $name]} {
                    error "$path line $row holds $name, which the list does not draw"
                }
                lassign [dict get $terms $name] listed_key listed kind sigma
                if {[lrange [process::tail $tail "$name in $path"] 0 1] ne [list $kind $sigma]} {
                    error "$name in $path is spread as [process::tail $tail $name], not $kind $sigma as listed"
                }
                set shift [value $kind $sigma $nominal [dict get $draws $name]]
                set line [format ".param %s = {%.10g+corner_factor*%s}" $name $shift $offset]
                lappend done $name
            }
        }
        lappend lines $line
    }
    dict for {name term} $terms {
        if {[lindex $term 0] ne $key} {
            continue
        }
        set count [llength [lsearch -all -exact $done $name]]
        if {$count != 1} {
            error "$path sets $name $count times, not once"
        }
    }
    return [join $lines \n]
}

# The header with the copies in place of the kit's files, written into the
# folder with the sample's draws
proc draw::process {header folder seed} {
    variable list
    set terms [terms $list]
    set draws [draws $terms $seed]
    set patterns {
        fet    {parameters_fet_\w+\.spice}
        res    {parameters_res_\w+\.spice}
        cap    {parameters_cap_\w+\.spice}
        global {models_global\.spice}
    }
    dict for {key pattern} $patterns {
        set found [regexp -all -inline -line "^\\.include (\\S*/$pattern)\$" $header]
        if {[llength $found] != 2} {
            error "the header includes [expr {[llength $found] / 2}] files like $pattern, not one"
        }
        set kit [lindex $found 1]
        set copy [file join $folder process_$key.spice]
        pool::write $copy [rewrite [pool::read_file $kit] $key $kit $terms $draws]\n
        set header [string map [list ".include $kit\n" ".include $copy\n"] $header]
    }

    set lines {}
    dict for {name z} $draws {
        lassign [dict get $terms $name] key nominal kind sigma
        lappend lines [format "%s %.6f %.10g" $name $z [value $kind $sigma $nominal $z]]
    }
    pool::write [file join $folder draws.txt] [join $lines \n]\n
    return $header
}

# The sample's deck: the drawn header, the netlist, and the mc deck after its
# title line, with its control file read in because ngspice runs in the
# sample's folder
proc draw::sample {header netlist folder seed} {
    variable deck
    set header [process $header $folder $seed]
    set text [pool::deck $deck]
    set body [string range $text [string first \n $text] end]
    return "[string range $text 0 [string first \n $text]]$header.include $netlist\n$body"
}

proc draw::main {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_SEED} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header [pool::read_file $env(SIGNOFF_HEADER)]
    pool::write [file join $folder mc.sp] [sample $header $env(SIGNOFF_NETLIST) $folder $env(SIGNOFF_SEED)]
    pool::spiceinit $folder

    # ngspice's own log goes to ngspice.log, and only the figures to stdout
    set status [catch {exec env --chdir=$folder SPICE_USERINIT_DIR=$folder ngspice -b mc.sp 2>@1} log]
    pool::write [file join $folder ngspice.log] $log
    if {$status} {
        error "ngspice failed on $folder/mc.sp"
    }
    if {[regexp -line -nocase {^\s*(error|fatal|warning)\M(?!\s*=).*$} $log line]} {
        error "ngspice reported: $line"
    }
    set values [pool::values $log]
    foreach name $draw::figures {
        if {![dict exists $values $name]} {
            error "the sample printed no $name"
        }
        puts "$name = [dict get $values $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch draw::main message]} {
        puts stderr "mc: $message"
        exit 1
    }
}
