# Reader for driver/txdriver.params: the driver's instances with their
# primitive and parameter values, and the declared layer of every pin.
#
#   instance gain inv_cc {width_p 3.0 pairs_b 1}
#   pin out met4
#   net gn gp       ;# inner nets named by plain labels, no ports
#
# Every instance is resolved to the named variant of its primitive whose
# values are the same; one that matches none has no cell in build/prims.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] prims params.tcl]

namespace eval driver {
    variable root [file dirname $here]
}

proc driver::fail {file message} {
    return -code error -errorcode {PARAMS} "$file: $message"
}

proc driver::read {file} {
    variable root
    set text [params::text $file]
    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        $interp hide $command
    }
    set ::driver::loading [dict create file $file instances {} pins {} nets {}]
    $interp alias instance ::driver::on_instance $file
    $interp alias pin ::driver::on_pin $file
    $interp alias net ::driver::on_net $file
    set status [catch {$interp invokehidden eval $text} message options]
    interp delete $interp
    if {$status} {
        if {[dict get $options -errorcode] eq "PARAMS"} {
            return -code error -errorcode PARAMS $message
        }
        set line [lindex [regexp -inline {line (\d+)\)} [dict get $options -errorinfo]] 1]
        set where [expr {$line ne "" ? " near line $line" : ""}]
        fail $file "garbled$where: $message"
    }
    set spec $::driver::loading
    if {![dict size [dict get $spec instances]]} {
        fail $file "no instance"
    }
    if {![dict size [dict get $spec pins]]} {
        fail $file "no pin"
    }

    # values and named variant of every instance
    set primitives [dict create]
    dict for {name instance} [dict get $spec instances] {
        set primitive [dict get $instance primitive]
        if {![dict exists $primitives $primitive]} {
            set path [file join $root params $primitive.tcl]
            if {![file exists $path]} {
                fail $file "instance $name: no primitive '$primitive' (no params/$primitive.tcl)"
            }
            dict set primitives $primitive [params::read $path]
        }
        set primitive_spec [dict get $primitives $primitive]
        set values [dict create]
        dict for {parameter declared} [dict get $primitive_spec parameters] {
            dict set values $parameter [dict get $declared default]
        }
        foreach {parameter value} [dict get $instance given] {
            if {![dict exists $primitive_spec parameters $parameter]} {
                fail $file "instance $name sets parameter '$parameter', which $primitive does not have"
            }
            params::check_value $file $primitive_spec $parameter $value "instance $name, value"
            dict set values $parameter $value
        }
        set variant ""
        foreach candidate [dict keys [dict get $primitive_spec variants]] {
            if {[same_values $values [params::variant_values $primitive_spec $candidate]]} {
                set variant $candidate
                break
            }
        }
        dict set spec instances $name values $values
        dict set spec instances $name variant $variant
        dict set spec instances $name cell [expr {$variant eq "" ? "" : [params::cell_name $primitive_spec $variant]}]
    }
    return $spec
}

proc driver::same_values {first second} {
    if {[dict size $first] != [dict size $second]} {
        return 0
    }
    dict for {name value} $first {
        if {![dict exists $second $name]} {
            return 0
        }
        set other [dict get $second $name]
        if {[string is double -strict $value] && [string is double -strict $other]} {
            if {abs($value - $other) > 1e-9} {
                return 0
            }
        } elseif {$value ne $other} {
            return 0
        }
    }
    return 1
}

proc driver::on_instance {file name primitive values} {
    if {![regexp {^[a-z][a-z0-9]*$} $name]} {
        fail $file "instance name '$name' is not a lower-case word"
    }
    if {[dict exists $::driver::loading instances $name]} {
        fail $file "instance '$name' is declared twice"
    }
    if {[llength $values] % 2} {
        fail $file "instance '$name' has an odd list of names and values"
    }
    dict set ::driver::loading instances $name [dict create primitive $primitive given $values]
}

proc driver::on_pin {file name layer} {
    if {$layer ni {li met1 met2 met3 met4 met5}} {
        fail $file "pin $name: layer '$layer' is not li or met1 to met5"
    }
    if {[dict exists $::driver::loading pins $name]} {
        fail $file "pin $name is declared twice"
    }
    dict set ::driver::loading pins $name $layer
}

proc driver::on_net {file args} {
    foreach name $args {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail $file "net name '$name' is not a lower-case word"
        }
        if {$name in [dict get $::driver::loading nets] || [dict exists $::driver::loading pins $name]} {
            fail $file "net $name is declared twice"
        }
        dict lappend ::driver::loading nets $name
    }
}

# tclsh driver/params.tcl FILE   one line per instance: name, primitive, cell
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh driver/params.tcl PARAMS"
        exit 2
    }
    if {[catch {driver::read [lindex $argv 0]} spec]} {
        puts stderr "error: $spec"
        exit 1
    }
    dict for {name instance} [dict get $spec instances] {
        set cell [dict get $instance cell]
        puts "$name [dict get $instance primitive] [expr {$cell eq "" ? "-" : $cell}]"
    }
}
