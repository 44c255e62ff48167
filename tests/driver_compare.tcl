# Tests of the two comparisons in driver/checks.tcl: known answers on
# stand-ins, each limit just met and just missed, and bad inputs

source [file join [file dirname [info script]] harness.tcl]
source driver/checks.tcl

set misses {}

set folder [file normalize build/tests/driver_compare]
file mkdir $folder
set typical {process tt res typical cap typical}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A run folder laid out as signoff leaves one: run.sp with the kit's header
# and `.include cells.spice`, the cells, and ngspice's log of that deck
proc fake_run {name bench cells} {
    set body [pool::deck $bench]
    set body [string range $body [string first \n $body] end]
    set header [kit_header $::typical 27 1.8]
    set run [file join $::folder $name]
    set scratch [file join $::folder $name-sim]
    set deck "$header.include [file join $run cells.spice]\n$body"
    file delete -force $run
    file mkdir $run
    write_text [file join $run cells.spice] $cells
    pool::require [pool::run [list [list $name $scratch $deck]] 1]
    write_text [file join $run run.sp] "$header.include cells.spice\n$body"
    file copy [file join $scratch run.log] [file join $run run.log]
    return $run
}

# A copy of a run folder with its log's line NAME = ... replaced
proc with_log_line {run name line} {
    set copy $run-edited
    file delete -force $copy
    file copy $run $copy
    set log [read_text [file join $copy run.log]]
    expect {[regsub -line "^\\s*$name\\s*=.*\$" $log $line log] == 1} "the log of $run prints no single $name"
    write_text [file join $copy run.log] $log
    return $copy
}

proc stand_in {lines} {
    return [join [list ".subckt txdriver in out en vdd vss" {*}$lines ".ends txdriver"] \n]\n
}

# A gain of one half from a divider of equal resistors, buffered so that
# the load does not touch it
set divider_db [expr {20 * log10(0.5)}]
proc divider_run {} {
    if {![info exists ::divider_run]} {
        set ::divider_run [fake_run divider benches/ac.sp [stand_in {
            "R1 in x 1k" "R2 x vss 1k" "Ebuffer a vss x vss 1" "Rout a out 1"}]]
    }
    return $::divider_run
}

# An ideal tanh stage about 0.9 V, with sn placed A under out so that the
# headroom is A
set limit 0.5
set tanh_gain 4.0
proc tanh_run {} {
    if {![info exists ::tanh_run]} {
        set ::tanh_run [fake_run tanh benches/tran.sp [stand_in [list \
            "Rin in vss 1k" \
            "Bout a vss V = 0.9 + $::limit * tanh($::tanh_gain * v(in) / $::limit)" \
            "Rout a out 1" \
            "Vsn sn vss [expr {0.9 - $::limit}]"]]]
    }
    return $::tanh_run
}

proc verdict {result} {
    return [lindex $result 0]
}

# The ac gain against a transient tone

case fft_divider_by_hand {
    set run [divider_run]
    set ac [pool::printed [read_text [file join $run run.log]] gain_db ac]
    expect {abs($ac - $::divider_db) < 0.01} "ac gain $ac dB, by hand $::divider_db dB"
    set result [check::fft $run [file join $::folder divider-tone]]
    expect {[verdict $result] eq "pass"} "divider: $result"
    set tone [check::tone_gain [file join $::folder divider-tone tone.txt]]
    expect {abs($tone - $::divider_db) < 0.01} "tone gain $tone dB, by hand $::divider_db dB"
}

# The ac figure moved just inside and just past 0.5 dB, both ways
case fft_limit {
    foreach {offset expected} {0.49 pass 0.51 FAIL -0.49 pass -0.51 FAIL} {
        set run [with_log_line [divider_run] gain_db "gain_db = [expr {$::divider_db + $offset}]"]
        set result [check::fft $run [file join $::folder divider-limit]]
        expect {[verdict $result] eq $expected} "ac gain off by $offset dB: $result"
    }
}

case fft_gains_either_order {
    expect {[verdict [check::gains_agree 10.0 10.3]] eq "pass"} "10.0 against 10.3"
    expect {[verdict [check::gains_agree 10.3 10.0]] eq "pass"} "10.3 against 10.0"
    expect {[verdict [check::gains_agree 10.0 10.6]] eq "FAIL"} "10.0 against 10.6"
    expect {[verdict [check::gains_agree 10.6 10.0]] eq "FAIL"} "10.6 against 10.0"
}

case fft_bad_log {
    set run [divider_run]
    set tone [file join $::folder divider-bad]
    fails {check::fft [with_log_line $run gain_db "gain_db = 1.2.3"] $tone} {gain_db {not a number}}
    fails {check::fft [with_log_line $run gain_db "gain = -6.02"] $tone} {{no gain_db}}
    fails {check::fft [with_log_line $run gain_db "gain_db = -6.02\ngain_db = -6.02"] $tone} {gain_db times}
    set copy [with_log_line $run gain_db "gain_db = -6.02"]
    write_text [file join $copy run.log] ""
    fails {check::fft $copy $tone} {empty}
    file delete [file join $copy run.log]
    fails {check::fft $copy $tone} {{no file} run.log}
}

case fft_bad_deck {
    set run [with_log_line [divider_run] gain_db "gain_db = -6.02"]
    file delete [file join $run cells.spice]
    fails {check::fft $run [file join $::folder divider-bad]} {{no file} cells.spice}
    fails {check::fft_deck "* deck\nVsource source 0 0\n.control\nac lin 1 1g 1g\n.endc\n"} {Vsource}
    fails {check::fft_deck "* deck\nVsource source 0 dc 0 ac 1\n"} {{control block}}
}

# A waveform of whole periods written here, with one fault at a time
proc tone_file {name {change {}}} {
    set step [expr {1.0 / $check::frequency / $check::points}]
    set count [expr {($check::settle_periods + $check::fourier_periods) * $check::points + 1}]
    set lines [list " time in out"]
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2 * acos(-1) * $index / $check::points}]
        lappend lines [format "%.9e %.9e %.9e" [expr {$index * $step}] \
            [expr {0.01 * sin($phase)}] [expr {0.8 + 0.03 * sin($phase + 0.4)}]]
    }
    if {$change ne ""} {
        set lines [apply [list lines $change] $lines]
    }
    set path [file join $::folder $name.txt]
    write_text $path [join $lines \n]\n
    return $path
}

case tone_gain_by_hand {
    set gain [check::tone_gain [tone_file good]]
    set hand [expr {20 * log10(3.0)}]
    expect {abs($gain - $hand) < 1e-6} "tone gain $gain dB, by hand $hand dB"
}

case tone_bad_files {
    fails {check::tone_gain [file join $::folder absent.txt]} {{no file}}
    write_text [file join $::folder empty.txt] ""
    fails {check::tone_gain [file join $::folder empty.txt]} {empty}
    fails {check::tone_gain [tone_file header {lreplace $lines 0 0 "time v(a)"}]} {header}
    fails {check::tone_gain [tone_file word {lreplace $lines 5 5 "1e-12 0.0 nan"}]} {{not a number} {line 6}}
    fails {check::tone_gain [tone_file columns {lreplace $lines 5 5 "1e-12 0.0"}]} {columns}
    fails {check::tone_gain [tone_file short {lrange $lines 0 100}]} {fewer}
    fails {check::tone_gain [tone_file uneven {lreplace $lines 7 7 "1e-9 0 0"}]} {{sample 6}}
}

# Every ngspice run of the checks goes through pool::run, whose .spiceinit
# sets the kit's hsa mode
case checks_bin_per_finger {
    set results [pool::require [pool::run [list [list binning [file join $::folder binning] [binning_deck]]] 1]]
    set found [finger_binning [dict get $results binning log]]
    puts "      both in [dict get $found bin], ratio [format %.3f [dict get $found ratio]]"
}

# Compression against a tanh model

proc tanh_by_hand {limit gain small_in} {
    set small [check::tanh_ratio [expr {$gain * $small_in / $limit}]]
    set target [expr {$small * 10 ** (-1 / 20.0)}]
    set low 1e-3
    set high 20.0
    for {set round 0} {$round < 100} {incr round} {
        set drive [expr {($low + $high) / 2}]
        if {[check::tanh_ratio $drive] > $target} {
            set low $drive
        } else {
            set high $drive
        }
    }
    return [expr {2 * $limit * $drive * [check::tanh_ratio $drive]}]
}

# A tanh stage is 1 dB down at a drive of 0.71270, where its fundamental is
# 0.89125 of the linear one (a Fourier sum of 4096 points, made apart from
# this script)
case tanh_ratio_known_point {
    set ratio [check::tanh_ratio 0.71270]
    expect {abs($ratio - 0.89125) < 2e-5} "tanh ratio $ratio at 0.71270"
    fails {check::tanh_ratio 0} {positive}
}

case tanh_stage_by_hand {
    set run [tanh_run]
    set result [check::tanh $run [file join $::folder tanh-levels]]
    expect {[verdict $result] eq "pass"} "tanh stage: $result"
    expect {[regexp {A ([0-9.]+) V} [lindex $result 1] -> seen]} "no A in: $result"
    expect {abs($seen - $::limit) < 1e-3} "A $seen V, drawn $::limit V"
    set steps [check::staircase [read_text [file join $run run.log]] tanh]
    lassign [lindex $steps 0] small_in
    lassign [check::tanh_model $steps $::limit] gain model
    set hand [tanh_by_hand $::limit $::tanh_gain $small_in]
    expect {abs($model - $hand) < 0.005 * $hand} "model swing $model Vpp, by hand $hand Vpp"
    set bench [pool::printed [read_text [file join $run run.log]] swing_vpp bench]
    expect {abs($bench / $model - 1) < 0.01} "bench swing $bench Vpp, model $model Vpp"
}

# The bench's swing moved just inside and just past 10 %, both ways
case tanh_limit {
    set run [tanh_run]
    lassign [check::tanh_model [check::staircase [read_text [file join $run run.log]] tanh] $::limit] gain model
    foreach {factor expected} {1.099 pass 1.101 FAIL 0.901 pass 0.899 FAIL} {
        set copy [with_log_line $run swing_vpp "swing_vpp = [expr {$model * $factor}]"]
        set result [check::tanh $copy [file join $::folder tanh-limit]]
        expect {[verdict $result] eq $expected} "bench at $factor of the model: $result"
    }
}

case tanh_swings_either_order {
    expect {[verdict [check::swings_agree 1.0 1.05]] eq "pass"} "1.0 against 1.05"
    expect {[verdict [check::swings_agree 1.05 1.0]] eq "pass"} "1.05 against 1.0"
    expect {[verdict [check::swings_agree 1.0 1.2]] eq "FAIL"} "1.0 against 1.2"
    expect {[verdict [check::swings_agree 1.2 1.0]] eq "FAIL"} "1.2 against 1.0"
    fails {check::swings_agree 0 1.0} {{not a swing}}
    fails {check::swings_agree 1.0 -1.0} {{not a swing}}
}

# A stage that never compresses by 1 dB leaves the bench without a swing
case tanh_linear_stage {
    set run [fake_run linear benches/tran.sp [stand_in {
        "Rin in vss 1k" "Eamp a vss in vss 2" "Rout a out 1" "Vsn sn vss 0"}]]
    fails {check::tanh $run [file join $::folder linear-levels]} {{no swing_vpp}}
}

case tanh_bad_staircase {
    set log [read_text [file join [tanh_run] run.log]]
    fails {check::staircase "" empty} {fewer}
    regsub -line {^staircase 3 .*$} $log {staircase 3 0.05} broken
    fails {check::staircase $broken garbled} {garbled}
    regsub -line {^staircase 3 .*$} $log {staircase 3 0.05 many} broken
    fails {check::staircase $broken word} {{not a number}}
    regsub -line {^staircase 3 .*$} $log {} broken
    fails {check::staircase $broken gap} {step 4 {3 was due}}
    regsub -line {^staircase 3 (\S+) } $log {staircase 3 -\1 } broken
    fails {check::staircase $broken negative} {amplitudes}
}

case tanh_bad_levels {
    expect {abs([check::headroom "supply = 1.8\nlevel = 0.9\nnode = 0.2\n" levels] - 0.7) < 1e-12} "headroom below"
    expect {abs([check::headroom "supply = 1.8\nlevel = 1.3\nnode = 0.2\n" levels] - 0.5) < 1e-12} "headroom above"
    fails {check::headroom "supply = 1.8\nlevel = 0.9\n" levels} {{no node}}
    fails {check::headroom "supply = 1.8\nlevel = 1.9\nnode = 0.2\n" levels} {headroom}
    fails {check::headroom "supply = 1.8\nlevel = x\nnode = 0.2\n" levels} {{not a number}}
    fails {check::tanh_model {{0.01 0.02} {0.1 0.2} {0.2 0.3}} 0} {limit}
}

case tanh_bad_log {
    set run [with_log_line [tanh_run] swing_vpp "swing_vpp = 1,0"]
    fails {check::tanh $run [file join $::folder tanh-bad]} {swing_vpp {not a number}}
    write_text [file join $run run.log] ""
    fails {check::tanh $run [file join $::folder tanh-bad]} {empty}
}

run_cases $misses
