# Reader for the primitives' parameter files (params/NAME.tcl). A file is run in
# a safe interpreter that knows only the commands below, so a stray command or
# an unbalanced brace is reported with the file's name and never executed.
#
#   primitive pd_switch
#   parameter width 2.0 {0.42 5.0}        ;# real, inclusive range
#   parameter fingers 8 {1 32} integer
#   parameter type nfet {nfet pfet} choice
#   pin d met1
#   variant default {}
#   variant wide {width 5.0 fingers 32}
#
# A file may begin with "extends params/pd_switch.tcl" to add variants to another.

namespace eval params {
    variable current ""
}

proc params::fail {file message} {
    return -code error -errorcode {PARAMS} "$file: $message"
}

proc params::text {file} {
    if {![file exists $file]} {
        fail $file "parameter file not found"
    }
    if {[catch {open $file r} channel]} {
        fail $file "cannot open: $channel"
    }
    set text [::read $channel]
    close $channel
    return $text
}

# Run a parameter file's text in the safe interpreter, reporting a Tcl error
# as a garbled file with its line
proc params::run {interp file text} {
    set outer $::params::current
    set ::params::current $file
    set status [catch {$interp invokehidden eval $text} message options]
    set ::params::current $outer
    if {!$status} {
        return
    }
    if {[dict get $options -errorcode] eq "PARAMS"} {
        return -code error -errorcode PARAMS $message
    }
    set line [lindex [regexp -inline {line (\d+)\)} [dict get $options -errorinfo]] 1]
    set where [expr {$line ne "" ? " near line $line" : ""}]
    fail $file "garbled$where: $message"
}

proc params::read {file} {
    set text [text $file]
    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        $interp hide $command
    }
    set ::params::loading [dict create file $file primitive "" parameters {} pins {} variants {}]
    foreach command {primitive parameter pin variant} {
        $interp alias $command ::params::on_$command
    }
    $interp alias extends ::params::on_extends $interp
    set status [catch {run $interp $file $text} message options]
    set spec $::params::loading
    interp delete $interp
    if {$status} {
        return -options $options $message
    }

    if {[dict get $spec primitive] eq ""} {
        fail $file "no 'primitive' line"
    }
    if {[dict size [dict get $spec parameters]] == 0} {
        fail $file "no parameters"
    }
    if {[dict size [dict get $spec variants]] == 0} {
        fail $file "no variants"
    }
    if {![dict exists [dict get $spec variants] default]} {
        fail $file "no variant named default"
    }
    dict for {name value} [dict get $spec variants] {
        variant_values $spec $name
    }
    return $spec
}

# Take the primitive, parameters, pins and variants of another file, so that a
# file of extra variants (a test case, say) need not repeat them
proc params::on_extends {interp base} {
    set file $::params::current
    if {[dict get $::params::loading primitive] ne ""} {
        fail $file "'extends' must come before everything else"
    }
    if {![file exists $base]} {
        fail $file "extends $base, which is not found"
    }
    run $interp $base [text $base]
}

proc params::on_primitive {name} {
    set file $::params::current
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail $file "primitive name '$name' is not a lower-case word"
    }
    dict set ::params::loading primitive $name
}

proc params::on_parameter {name default range {kind real}} {
    set file $::params::current
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail $file "parameter name '$name' is not a lower-case word"
    }
    if {[dict exists $::params::loading parameters $name]} {
        fail $file "parameter '$name' is declared twice"
    }
    if {$kind ni {real integer choice}} {
        fail $file "parameter '$name' has unknown kind '$kind' (real, integer or choice)"
    }
    if {$kind ne "choice"} {
        if {[llength $range] != 2 || ![string is double -strict [lindex $range 0]]
                || ![string is double -strict [lindex $range 1]]
                || [lindex $range 0] > [lindex $range 1]} {
            fail $file "parameter '$name' has no valid range {least greatest}: '$range'"
        }
    } elseif {[llength $range] == 0} {
        fail $file "parameter '$name' has no choices"
    }
    dict set ::params::loading parameters $name [dict create default $default range $range kind $kind]
    check_value $file $::params::loading $name $default "the default"
}

proc params::on_pin {name layer} {
    set file $::params::current
    if {$layer ni {li met1 met2 met3 met4 met5}} {
        fail $file "pin '$name' is declared on unknown layer '$layer'"
    }
    dict set ::params::loading pins $name $layer
}

proc params::on_variant {name values} {
    set file $::params::current
    if {![regexp {^[a-z0-9]+$} $name]} {
        fail $file "variant name '$name' is not a lower-case word without underscores"
    }
    if {[dict exists $::params::loading variants $name]} {
        fail $file "variant '$name' is declared twice"
    }
    if {[llength $values] % 2} {
        fail $file "variant '$name' has an odd list of names and values"
    }
    dict set ::params::loading variants $name $values
}

proc params::check_value {file spec name value what} {
    set declared [dict get $spec parameters $name]
    set kind [dict get $declared kind]
    set range [dict get $declared range]
    switch -- $kind {
        choice {
            if {$value ni $range} {
                fail $file "$what of parameter '$name' is '$value', not one of: $range"
            }
        }
        integer {
            if {![string is entier -strict $value]} {
                fail $file "$what of parameter '$name' is '$value', not a whole number"
            }
        }
        real {
            if {![string is double -strict $value]} {
                fail $file "$what of parameter '$name' is '$value', not a number"
            }
        }
    }
    if {$kind ne "choice"} {
        lassign $range least greatest
        if {$value < $least || $value > $greatest} {
            fail $file "$what of parameter '$name' is $value, outside its range $least to $greatest"
        }
    }
}

# The full set of values of one variant, defaults filled in and each checked
proc params::variant_values {spec variant} {
    set file [dict get $spec file]
    if {![dict exists $spec variants $variant]} {
        fail $file "no variant named '$variant'"
    }
    set values [dict create]
    dict for {name declared} [dict get $spec parameters] {
        dict set values $name [dict get $declared default]
    }
    foreach {name value} [dict get $spec variants $variant] {
        if {![dict exists $spec parameters $name]} {
            fail $file "variant '$variant' sets parameter '$name', which [dict get $spec primitive] does not have"
        }
        check_value $file $spec $name $value "variant '$variant', value"
        dict set values $name $value
    }
    return $values
}

proc params::cell_name {spec variant} {
    return "[dict get $spec primitive]_$variant"
}

# tclsh prims/params.tcl cells FILE...   one line per variant: cell, file, variant, primitive
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "cells" || [llength $argv] < 2} {
        puts stderr "usage: tclsh prims/params.tcl cells PARAMS..."
        exit 2
    }
    foreach file [lrange $argv 1 end] {
        if {[catch {params::read $file} spec]} {
            puts stderr "error: $spec"
            exit 1
        }
        foreach variant [dict keys [dict get $spec variants]] {
            puts "[params::cell_name $spec $variant] $file $variant [dict get $spec primitive]"
        }
    }
}
