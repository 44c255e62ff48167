# Case runner and helpers shared by the test scripts. A case runs in its own
# scope; one named in the misses list is still run and printed, but does not
# fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source runner/pool.tcl

set cases {}

proc case {name body} {
    lappend ::cases $name $body
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# A script that must fail with a message holding every one of the words
proc fails {script words} {
    set status [catch {uplevel 1 $script} message]
    expect {$status == 1} "no error from: $script"
    foreach word $words {
        expect {[string first $word $message] >= 0} "message does not name '$word': $message"
    }
}

# Builds and benches of the primitives

# Run a command, returning {exit-code output}
proc command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
        set code 1
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        }
    }
    return [list $code $output]
}

# Run prims/build.tcl with extra environment settings (NAME=VALUE)
proc build {file variant {folder build/prims} {settings {}}} {
    return [command env {*}$settings tclsh prims/build.tcl $file $variant $folder]
}

proc leftovers {cell} {
    return [glob -nocomplain build/prims/$cell.* build/prims/.scratch-$cell]
}

# A bad parameter file must stop the build with a message naming the file and
# the words given, and leave nothing of the cell behind. Each case file is
# named after the cell that it would build, so its name must not be a real
# variant's, whose views the case deletes first.
proc refused {file variant words {settings {}}} {
    set cell [file rootname [file tail $file]]
    expect {[string match ?*_$variant $cell]} "$file is not named PRIMITIVE_$variant.tcl"
    file mkdir build/prims
    foreach stale [leftovers $cell] {
        file delete -force $stale
    }
    lassign [build $file $variant build/prims $settings] code output
    expect {$code != 0} "build of $cell succeeded"
    foreach word [list $file {*}$words] {
        expect {[string first $word $output] >= 0} "message does not name '$word': $output"
    }
    expect {[llength [leftovers $cell]] == 0} "left behind: [leftovers $cell]"
}

# Run a bench deck with the stand-in or cells, parameters and extra control
# lines given, in a folder of the calling script's own
proc bench_on {deck stand_in parameters {control {}} {init {}}} {
    set text [pool::deck $deck]
    set end [string last "\n.end" $text]
    expect {$end >= 0} "$deck has no .end line"
    set script [file rootname [file tail $::argv0]]
    set folder [file join build tests $script [file rootname [file tail $deck]]]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel "[string range $text 0 $end]$parameters\n$stand_in\n$control\n.end"
    close $channel

    pool::spiceinit $folder $init
    set settings SPICE_USERINIT_DIR=[file normalize $folder]
    set status [catch {exec env $settings ngspice -b $path 2>@1} output]
    expect {!$status} "ngspice failed on $path: $output"
    expect {![regexp -nocase -line {^\s*(error|fatal)} $output]} "ngspice reported an error on $path: $output"
    return $output
}

# The deck's text with each FROM replaced by its TO; every FROM must be found
proc edited {text edits} {
    return [pool::edited $text $edits]
}

# The kit's models at a corner, with the options that signoff writes
proc kit_header {corner temp vdd} {
    if {[info commands ::corners::kit_header] eq ""} {
        source sizing/corners.tcl
    }
    return [corners::kit_header $corner $temp $vdd]
}

# Run a bench deck on a netlist of the driver (the schematic's by default) at
# a kit corner, under the configuration's options as signoff writes them.
# CORNER is a dict of process, res and cap (typical, high or low); EDITS are
# pairs of text to replace in the deck, its control file read in. Returns
# ngspice's output.
proc bench_at {deck corner temp vdd {cells build/driver/txdriver.spice} {edits {}}} {
    expect {[file isfile $cells]} "no netlist $cells"
    set header [kit_header $corner $temp $vdd]
    set text [edited [pool::deck $deck] $edits]
    set script [file rootname [file tail $::argv0]]
    set folder [file join build tests $script [file rootname [file tail $deck]]]
    file mkdir $folder
    set path [file join $folder edited.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [bench_on $path "$header.include [file normalize $cells]" ""]
}

# Binning of multi-finger fets, for every path that starts ngspice (DR17)

# The kit's models at ss, -40 C and 1.62 V
proc binning_header {} {
    if {[info commands ::corners::read] eq ""} {
        source sizing/corners.tcl
    }
    foreach corner [corners::read signoff/txdriver.limits.toml] {
        if {[dict get $corner name] eq "ss"} {
            return [corners::header $corner -40 1.62]
        }
    }
    error "signoff/txdriver.limits.toml has no ss corner"
}

# The binning deck with the models after its title line
proc binning_deck {} {
    set channel [open tests/cases/binning.sp]
    set text [read $channel]
    close $channel
    set title [string range $text 0 [string first \n $text]]
    return $title[binning_header][string range $text [string length $title] end]
}

# What the group holds on the one log line that matches the pattern
proc log_line {log pattern what} {
    set matches [regexp -all -inline -line $pattern $log]
    set count [expr {[llength $matches] / 2}]
    if {$count == 0} {
        error "no $what in the log"
    }
    if {$count > 1} {
        error "$what printed $count times in the log"
    }
    return [string trim [lindex $matches 1]]
}

# Both fets of the binning deck must be in one bin, and the 20-finger fet must
# carry 20 single fingers' current within 10 %. Returns the bin and the ratio.
# Note that even in the right bin the 20-finger fet carries about 8 % more,
# because its threshold is 6.6 mV lower.
proc finger_binning {log} {
    foreach device {xwide xone} {
        set text [log_line $log "^\\s*model\\s+$device:(.*)\$" "model line for $device"]
        if {![regexp {^\w+\.\d+$} $text]} {
            error "garbled model for $device: '$text'"
        }
        set bin($device) $text
    }
    if {$bin(xwide) ne $bin(xone)} {
        error "xwide is in bin $bin(xwide) but xone is in $bin(xone)"
    }

    foreach name {id_wide id_one} {
        set text [log_line $log "^\\s*$name\\s*=(.*)\$" "$name line"]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] || [scan $text %g value] != 1} {
            error "$name is '$text', not a number"
        }
        if {!($value > 0 && $value < Inf)} {
            error "$name is $text, not a positive current"
        }
        set current($name) $value
    }
    set ratio [expr {$current(id_wide) / (20 * $current(id_one))}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        error "the 20-finger fet carries [format %.4f $ratio] times the current of 20 single fingers, outside 0.9 to 1.1"
    }
    return [dict create bin $bin(xwide) ratio $ratio]
}

# A copy of the project files that a deliberate test bug touches, with the
# patch applied, in a folder of its own. Returns the folder.
proc broken_copy {patch} {
    expect {[file isfile $patch]} "no patch $patch"
    set channel [open $patch]
    set text [read $channel]
    close $channel
    expect {[regexp -nocase {^deliberate test bug} $text]} "$patch does not begin by saying that it is a deliberate test bug"
    set paths {}
    foreach {line path} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {
        lappend paths $path
    }
    expect {[llength $paths]} "$patch changes no file"

    set folder [file normalize [file join build tests broken [file rootname [file tail $patch]]]]
    file delete -force $folder
    foreach path $paths {
        expect {[file isfile $path]} "$patch changes $path, which the project does not hold"
        file mkdir [file join $folder [file dirname $path]]
        file copy $path [file join $folder $path]
    }
    # Refuse a patch that looks applied already, which --batch alone would
    # apply in reverse without a word.
    set status [catch {exec patch -p1 --quiet --batch --forward -d $folder < $patch 2>@1} output]
    expect {!$status} "$patch does not apply: $output"
    return $folder
}

# The FAIL line of a check's output for the cell given must hold every one of
# the words; returns that line
proc failed {result cell words} {
    lassign $result code output
    expect {$code == 1} "exit code $code, not 1: $output"
    expect {[regexp -line "^FAIL $cell: (.*)$" $output -> message]} "no FAIL line for $cell: $output"
    foreach word $words {
        expect {[string first $word $message] >= 0} "message does not name '$word': $output"
    }
    return $message
}

# Every Python 3 on PATH, and the one chosen, that imports KLayout's module,
# one for each module: a list of python and module version
proc klayout_pythons {chosen} {
    set candidates [list $chosen]
    foreach folder [split $::env(PATH) :] {
        foreach path [lsort [glob -nocomplain -directory $folder python3 python3.*]] {
            if {[regexp {/python3(\.[0-9]+)?$} $path] && [file executable $path]} {
                lappend candidates $path
            }
        }
    }
    set probe {import os, klayout.db as db; print(db.__version__, os.path.realpath(db.__file__))}
    set modules {}
    set found {}
    foreach candidate $candidates {
        if {[catch {exec $candidate -c $probe 2>/dev/null} output] || [llength $output] != 2} {
            continue
        }
        lassign $output version module
        if {$module ni $modules} {
            lappend modules $module
            lappend found $candidate $version
        }
    }
    return $found
}

proc printed {output name} {
    expect {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} "no $name in: $output"
    expect {[string is double -strict $value]} "$name is not a number: $value"
    return $value
}

proc run_cases {{misses {}}} {
    set passed 0
    set failed 0
    set missed 0
    foreach {name body} $::cases {
        set status [catch {apply [list {} $body]} message]
        if {$name in $misses} {
            if {$status} {
                puts "MISS  $name (listed): $message"
                incr missed
            } else {
                puts "FAIL  $name: listed as a miss but passes, so take it off the list"
                incr failed
            }
            continue
        }
        if {$status} {
            puts "FAIL  $name: $message"
            incr failed
        } else {
            puts "PASS  $name"
            incr passed
        }
    }
    if {$missed} {
        puts "$missed listed misses"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
