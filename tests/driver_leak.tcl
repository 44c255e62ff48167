# Tests of the leak bench, its leakage paths and the no_hold fault

source [file join [file dirname [info script]] harness.tcl]

set misses {}

set extracted build/loss/extracted/cells.spice
set hot {process ff res typical cap typical}
set cold {process ss res typical cap typical}

# two switches of 20 fingers, 2 um each
set switch_fingers 40

# The bench's print line, and the same with the inner nets' levels after it
set print_line "print idd_off_ua vout_drop_v"
set probed [join [list $print_line \
    "let level_sn = v(xdut.sn)" \
    "let drop_gn = v(vdd) - v(xdut.gn)" \
    "let drop_gp = v(vdd) - v(xdut.gp)" \
    "let drop_bias = v(vdd) - v(xdut.bias)" \
    "let drop_rs = v(vdd) - v(xdut.rs)" \
    "print level_sn drop_gn drop_gp drop_bias drop_rs"] \n]

# The own check leak_paths: the off current printed by the bench against a
# figure of the leakage-path deck. Both must be currents drawn from vdd, and
# within a factor of 1.5 of each other. Returns their ratio.
proc leak_paths_agree {bench_output paths_output {figure leak_paths_ua}} {
    set measured [printed $bench_output idd_off_ua]
    set expected [printed $paths_output $figure]
    expect {$measured > 0} "idd_off_ua is $measured uA, not a current drawn from vdd"
    expect {$expected > 0} "$figure is $expected uA, not a current drawn from vdd"
    set ratio [expr {$measured / $expected}]
    expect {$ratio <= 1.5 && $ratio >= 1 / 1.5} "idd_off_ua $measured uA against $figure $expected uA, a ratio of $ratio"
    return $ratio
}

# The off current against the open series switch alone, as its fingers times
# one finger's leakage. The block cannot leak less than its switch, and the
# reference switch and the junctions add well under half as much again.
proc against_switch {idd finger fingers} {
    expect {$finger > 0} "one finger leaks $finger uA, not a current into vss"
    set switch [expr {$fingers * $finger}]
    set ratio [expr {$idd / $switch}]
    expect {$ratio >= 0.9 && $ratio <= 1.4} "off current $idd uA against $switch uA for the switch alone, a ratio of $ratio"
    return $ratio
}

# A deck of kit devices at a corner, with .param lines, edited as bench_at
# edits a bench; returns ngspice's output
proc kit_run {deck corner temp vdd parameters {edits {}}} {
    set header [kit_header $corner $temp $vdd]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set folder [file join build tests driver_leak edits]
    file mkdir $folder
    set path [file join $folder [file tail $deck]]
    set channel [open $path w]
    puts -nonewline $channel [edited $text $edits]
    close $channel
    return [bench_on $path $header $parameters]
}

# The bench on the extraction at ff, 85 C, 1.98 V, run once
proc hot_bench {} {
    global hot_output
    if {![info exists hot_output]} {
        set hot_output [bench_at benches/leak.sp $::hot 85 1.98 $::extracted [list $::print_line $::probed]]
    }
    return $hot_output
}

# The leakage-path deck at the levels that the bench found
proc paths_run {{edits {}}} {
    set output [hot_bench]
    set parameters ".param level_sn=[printed $output level_sn] drop_out=[printed $output vout_drop_v]"
    foreach name {drop_gn drop_gp drop_bias drop_rs} {
        append parameters " $name=[printed $output $name]"
    }
    return [kit_run tests/cases/leak_paths.sp $::hot 85 1.98 $parameters $edits]
}

# A line as ngspice prints it
proc line {name value} {
    return "$name = [format %.6e $value]\n"
}

# Leakage paths

# the sinks into vss, then the feeds from vdd
case leak_paths_extracted {
    set output [hot_bench]
    set paths [paths_run]
    leak_paths_agree $output $paths
    leak_paths_agree $output $paths feeds_ua
}

case leak_paths_sign_flipped {
    set flipped [bench_at benches/leak.sp $::hot 85 1.98 $::extracted \
        [list "-i(Vdd) * 1e6" "i(Vdd) * 1e6"]]
    fails {leak_paths_agree $flipped [paths_run]} {idd_off_ua {not a current}}
}

# With one of the two switches left out the paths carry about half the current
case leak_paths_one_switch_left_out {
    set paths [paths_run [list "(i(Vsink_sw1) + i(Vsink_sw2))" "i(Vsink_sw2)"]]
    fails {leak_paths_agree [hot_bench] $paths} {ratio}
}

case leak_paths_either_order {
    set ratio [leak_paths_agree [line idd_off_ua 1.2e-3] [line leak_paths_ua 1.44e-3]]
    expect {abs($ratio - 1 / 1.2) < 1e-6} "ratio $ratio, not 1/1.2"
    set ratio [leak_paths_agree [line idd_off_ua 1.44e-3] [line leak_paths_ua 1.2e-3]]
    expect {abs($ratio - 1.2) < 1e-6} "ratio $ratio, not 1.2"
}

case leak_paths_just_past_the_factor {
    set measured [printed [hot_bench] idd_off_ua]
    set output [line idd_off_ua $measured]
    foreach factor [list 1.49 [expr {1 / 1.49}]] {
        leak_paths_agree $output [line leak_paths_ua [expr {$measured / $factor}]]
    }
    foreach factor [list 1.51 [expr {1 / 1.51}]] {
        fails {leak_paths_agree $output [line leak_paths_ua [expr {$measured / $factor}]]} {ratio}
    }
}

case leak_paths_signs {
    set good [line leak_paths_ua 1e-3]
    fails {leak_paths_agree [line idd_off_ua -1e-3] $good} {idd_off_ua {not a current}}
    fails {leak_paths_agree [line idd_off_ua 1e-3] [line leak_paths_ua -1e-3]} {leak_paths_ua {not a current}}
    fails {leak_paths_agree [line idd_off_ua -1e-3] [line leak_paths_ua -1e-3]} {not a current}
    fails {leak_paths_agree [line idd_off_ua 1e-3] [line leak_paths_ua 0]} {not a current}
}

case leak_paths_missing_line {
    set good [line leak_paths_ua 1e-3]
    fails {leak_paths_agree "vout_drop_v = 1e-05\n" $good} {idd_off_ua}
    fails {leak_paths_agree [line idd_off_ua 1e-3] "switches_ua = 1e-3\n"} {leak_paths_ua}
}

case leak_paths_garbled_line {
    set good [line leak_paths_ua 1e-3]
    fails {leak_paths_agree "idd_off_ua = 1.0e-0.3\n" $good} {idd_off_ua {not a number}}
    fails {leak_paths_agree "idd_off_ua = nan\n" $good} {idd_off_ua}
    fails {leak_paths_agree [line idd_off_ua 1e-3] "leak_paths_ua = 1e-3uA\n"} {leak_paths_ua {not a number}}
}

# The open switch by hand

case switch_alone_by_hand {
    set output [hot_bench]
    set idd [printed $output idd_off_ua]
    set single [kit_run tests/cases/leak_finger.sp $::hot 85 1.98 ".param level_sn=[printed $output level_sn]"]
    set finger [printed $single finger_ua]
    against_switch $idd $finger $::switch_fingers

    # a bench off by a factor of 2 either way, or of the other sign, is caught
    foreach wrong [list [expr {2 * $idd}] [expr {$idd / 2}] [expr {-$idd}]] {
        fails {against_switch $wrong $finger $::switch_fingers} {ratio}
    }
    fails {against_switch $idd [expr {-$finger}] $::switch_fingers} {finger}
}

# The no_hold fault on the schematic, cold

case no_hold_cold_schematic {
    set copy [broken_copy tests/faults/no_hold.patch]
    foreach path {xschem/netlist.sh xschem/setup.sh xschem/xschemrc} {
        file copy -force $path [file join $copy $path]
    }
    set home [file join $copy home]
    file mkdir $home
    set netlist [file join $copy build driver txdriver.spice]
    lassign [command env HOME=$home bash [file join $copy xschem netlist.sh] [file dirname $netlist]] code output
    expect {$code == 0} "netlist.sh failed on the broken copy: $output"

    # the patch takes out the hold and nothing else
    set channel [open build/driver/txdriver.spice]
    set whole [read $channel]
    close $channel
    set channel [open $netlist]
    set broken [read $channel]
    close $channel
    expect {[regexp -line {^XMHOLD } $whole]} "the driver's netlist holds no XMHOLD"
    expect {![regexp -line {^XMHOLD } $broken]} "the broken netlist still holds XMHOLD"
    set count [llength [regexp -all -inline -line {^X\S+} $whole]]
    set left [llength [regexp -all -inline -line {^X\S+} $broken]]
    expect {$left == $count - 1} "the broken netlist holds $left devices against $count"

    set without [printed [bench_at benches/leak.sp $::cold -40 1.98 $netlist] vout_drop_v]
    set with [printed [bench_at benches/leak.sp $::cold -40 1.98] vout_drop_v]
    expect {$without > 0.1} "without the hold out is only $without V under vdd"
    expect {$with >= 0 && $with < 0.1} "with the hold out is $with V under vdd"
}

run_cases $misses
