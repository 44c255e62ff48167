# The project's own tests, run by `make test` from the project's root.
# A case in the misses list is still run and printed, but does not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source prims/params.tcl
source prims/netlist.tcl

set cases {}
set misses {}

proc case {name body} {
    lappend ::cases $name $body
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Run prims/build.tcl with extra environment settings (NAME=VALUE), returning
# {exit-code output}
proc build {file variant {settings {}}} {
    set status [catch {exec env {*}$settings tclsh prims/build.tcl $file $variant build/prims 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        }
    }
    return [list $code $output]
}

proc leftovers {cell} {
    return [glob -nocomplain build/prims/$cell.* build/prims/.scratch-$cell]
}

# A bad parameter file must stop the build with a message naming the file and
# the words given, and leave nothing of the cell behind
proc refused {file variant words {settings {}}} {
    set cell pd_switch_$variant
    file mkdir build/prims
    foreach stale [leftovers $cell] {
        file delete -force $stale
    }
    lassign [build $file $variant $settings] code output
    expect {$code != 0} "build of $cell succeeded"
    foreach word [list $file {*}$words] {
        expect {[string first $word $output] >= 0} "message does not name '$word': $output"
    }
    expect {[llength [leftovers $cell]] == 0} "left behind: [leftovers $cell]"
}

# Bad parameters

case unknown_parameter {
    refused tests/cases/pd_switch_unknown.tcl unknown {widht}
}
case width_below_range {
    refused tests/cases/pd_switch_narrow.tcl narrow {width 0.41}
}
case width_above_range {
    refused tests/cases/pd_switch_wide.tcl wide {width 5.01}
}
case length_below_range {
    refused tests/cases/pd_switch_short.tcl short {length 0.14}
}
case length_above_range {
    refused tests/cases/pd_switch_long.tcl long {length 1.01}
}
case fingers_below_range {
    refused tests/cases/pd_switch_nofinger.tcl nofinger {fingers}
}
case fingers_above_range {
    refused tests/cases/pd_switch_many.tcl many {fingers 33}
}
case fingers_not_whole {
    refused tests/cases/pd_switch_half.tcl half {fingers 2.5}
}
case bus_below_range {
    refused tests/cases/pd_switch_thinbus.tcl thinbus {bus 0.29}
}
case bus_above_range {
    refused tests/cases/pd_switch_widebus.tcl widebus {bus 2.01}
}
case type_not_a_choice {
    refused tests/cases/pd_switch_xfet.tcl xfet {type xfet}
}
case missing_parameter_file {
    refused tests/cases/pd_switch_absent.tcl absent {"not found"}
}
case garbled_parameter_file {
    refused tests/cases/pd_switch_garbled.tcl garbled {garbled "line 4"}
}
case missing_base_file {
    refused tests/cases/pd_switch_nobase.tcl nobase {tests/cases/pd_switch_nosuch.tcl "not found"}
}
case extends_after_declarations {
    refused tests/cases/pd_switch_late.tcl late {extends}
}
case pin_on_other_layer {
    refused tests/cases/pd_switch_pinlayer.tcl pinlayer {"pin d" met2}
}
case declared_pin_not_drawn {
    refused tests/cases/pd_switch_pinextra.tcl pinextra {"pin x" "not drawn"}
}
case drawn_pin_not_declared {
    refused tests/cases/pd_switch_pinundeclared.tcl pinundeclared {"pin b" "not declared"}
}
case missing_kit {
    refused tests/cases/pd_switch_kit.tcl kit {nokit} {PDK=nokit}
}

# Netlists

case netlist_total_width {
    set spec [params::read params/pd_switch.tcl]
    set text [netlist::text $spec large]
    expect {[string first "sky130_fd_pr__nfet_01v8 W=160 L=1 nf=32" $text] >= 0} "large: $text"
    set text [netlist::text $spec psmall]
    expect {[string first "sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1" $text] >= 0} "psmall: $text"
    expect {[string first " m=" $text] < 0} "psmall carries m=: $text"
}

# Benches, each run once on a stand-in cell whose answer is known

proc bench_on {deck stand_in parameters} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set end [string last "\n.end" $text]
    expect {$end >= 0} "$deck has no .end line"
    set folder [file join build tests [file rootname [file tail $deck]]]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel "[string range $text 0 $end]$parameters\n$stand_in\n.end"
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    expect {!$status} "ngspice failed on $path: $output"
    return $output
}

proc printed {output name} {
    expect {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} "no $name in: $output"
    return $value
}

case switch_bench_on_resistor {
    set stand_in ".subckt pd_switch_default d g s b\nR1 d s 47\nR2 g b 1meg\n.ends"
    set output [bench_on benches/switch.sp $stand_in ".param vdd=1.8"]
    set value [printed $output ron_ohm]
    expect {abs($value - 47.0) < 0.01} "ron_ohm is $value for a 47 ohm stand-in"
}

# The sign-off configuration lists exactly the variants of the parameter files

case signoff_lists_every_variant {
    set variants {}
    foreach file [lsort [glob params/*.tcl]] {
        set spec [params::read $file]
        foreach variant [dict keys [dict get $spec variants]] {
            lappend variants [params::cell_name $spec $variant]
        }
    }
    set channel [open signoff/prims.toml]
    set text [read $channel]
    close $channel
    expect {[regexp {cells\s*=\s*\[([^\]]*)\]} $text -> listed]} "signoff/prims.toml has no cells list"
    set listed [regexp -all -inline {[a-z0-9_]+} $listed]
    expect {[lsort $listed] eq [lsort $variants]} "listed: [lsort $listed], variants: [lsort $variants]"
}

# Run every case

set passed 0
set failed 0
set missed 0
foreach {name body} $cases {
    set status [catch {uplevel #0 $body} message]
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
