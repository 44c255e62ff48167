# ngspice decks run side by side, each in a folder of its own

namespace eval pool {
    variable waiting {}
    variable running 0
    variable results {}
    variable total 0
    variable announce 0
    variable wake 0
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc pool::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Settings for an ngspice run in the folder, read when SPICE_USERINIT_DIR names
# it. The hsa mode is needed so that the kit's multi-finger fets take their bin
# from W/nf, not from the total width. One thread is set because ngspice runs
# the kit's BSIM4 fets on two otherwise. EXTRA lines follow, such as a
# line "osdi FILE" that loads a compiled model.
proc pool::spiceinit {folder {extra {}}} {
    write [file join $folder .spiceinit] [join [list \
        "set ngbehavior=hsa" \
        "set ng_nomodcheck" \
        "set num_threads=1" \
        {*}$extra] \n]\n
}

# Whether a path is the folder or lies inside it
proc pool::holds {folder path} {
    set parts [file split [file normalize $folder]]
    return [expr {[lrange [file split [file normalize $path]] 0 [llength $parts]-1] eq $parts}]
}

proc pool::start {name folder deck} {
    variable running
    file delete -force $folder
    file mkdir $folder
    write [file join $folder deck.sp] $deck
    spiceinit $folder

    # Run ngspice line-buffered, because otherwise a message on stderr can land
    # in the middle of a printed number.
    set log [open [file join $folder run.log] w]
    set command [list env --chdir=$folder SPICE_USERINIT_DIR=$folder stdbuf -oL ngspice -b deck.sp]
    set pipe [open |[concat $command {</dev/null 2>@1}] r]
    fconfigure $pipe -translation binary
    fconfigure $log -translation binary
    fcopy $pipe $log -command [list pool::finish $name $folder $pipe $log]
    incr running
}

proc pool::finish {name folder pipe log bytes {problem {}}} {
    variable running
    variable results
    variable total
    variable announce
    variable wake
    set written [expr {![catch {close $log}]}]
    fconfigure $pipe -blocking 1
    set nonzero [catch {close $pipe}]
    incr running -1

    set path [file join $folder run.log]
    set text ""
    set status failed
    if {[file isfile $path] && ![catch {open $path r} channel]} {
        set text [read $channel]
        close $channel
        if {$written && !$nonzero && $problem eq "" && ![failed $text]} {
            set status ok
        }
    }
    dict set results $name [dict create status $status log $text folder $folder]
    if {$announce eq "1"} {
        puts "done $name ([dict size $results] of $total)"
        flush stdout
    } elseif {$announce ne "0"} {
        {*}$announce $name [dict get $results $name] [dict size $results] $total
    }
    set wake 1
}

# A line that starts with error or fatal, but not a printed value so named
proc pool::failed {text} {
    return [regexp -line -nocase {^[ \t]*(error|fatal)\M(?![ \t]*=)} $text]
}

proc pool::run {jobs {workers {}} {progress 0}} {
    variable waiting
    variable running
    variable results
    variable total
    variable announce
    if {$running} {
        error "pool::run is already running"
    }
    if {$workers eq ""} {
        set workers [cores]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "workers must be a whole number of 1 or more, not $workers"
    }

    # Jobs
    set names {}
    set folders {}
    set waiting {}
    foreach job $jobs {
        if {[llength $job] != 3} {
            error "a job is {name folder deck}, not: [string range $job 0 200]"
        }
        lassign $job name folder deck
        if {$name in $names} {
            error "job $name given twice"
        }
        if {$folder eq ""} {
            error "job $name has no folder"
        }
        set folder [file normalize $folder]
        if {$folder in $folders} {
            error "job $name shares its folder $folder with another job"
        }

        # Each folder is emptied before its run, so one that holds the working
        # folder is refused rather than deleted.
        if {[holds $folder [pwd]]} {
            error "job $name would empty $folder, which holds the working folder"
        }
        lappend names $name
        lappend folders $folder
        lappend waiting [list $name $folder $deck]
    }

    # Runs
    # PROGRESS is a boolean for a line a run, or a command that is given each
    # finished run's name, result, count and the total
    set announce [expr {[string is boolean -strict $progress] ? (!!$progress) : $progress}]
    set results {}
    set total [llength $waiting]
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $workers} {
            set waiting [lassign $waiting job]
            start {*}$job
        }
        vwait ::pool::wake
    }
    return $results
}

proc pool::values {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Reading logs

proc pool::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# A deck's text with each FROM replaced by its TO; every FROM must be found
proc pool::edited {text edits} {
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "the deck holds no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# A deck's text with each .include of a file under benches/ replaced by that
# file's text, as signoff inlines it. A run folder elsewhere cannot resolve
# such a root-relative path, so every path that runs a bench deck of its own
# reads it here. Other includes are kept as they are.
proc pool::deck {path {parents {}}} {
    variable root
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+["']?(benches/[^"'\s]+)["']?\s*$} $line -> name]} {
            set file [file normalize [file join $root $name]]
            if {![file isfile $file]} {
                error "$path includes $name, which does not exist"
            }
            if {$file in $parents || $file eq [file normalize $path]} {
                error "$path includes $name in a loop"
            }
            set line [string trimright [deck $file [list {*}$parents [file normalize $path]]] \n]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# A plain decimal number, which nan, inf and hex are not
proc pool::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# The one value printed as "NAME = number" in a log
proc pool::printed {log name what} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $log]
    if {[llength $lines] == 0} {
        error "$what prints no $name"
    }
    if {[llength $lines] > 1} {
        error "$what prints $name [llength $lines] times"
    }
    regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" [lindex $lines 0] -> text
    return [number $text "$name in $what"]
}

proc pool::require {results} {
    set report {}
    dict for {name result} $results {
        if {[dict get $result status] eq "ok"} {
            continue
        }
        set lines [split [string trimright [dict get $result log]] \n]
        lappend report "$name failed, in [dict get $result folder]:"
        foreach line [lrange $lines end-4 end] {
            lappend report "    $line"
        }
    }
    if {[llength $report]} {
        error [join $report \n]
    }
    return $results
}
