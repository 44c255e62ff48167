# Two ways to the same figure on the extracted driver
#
#   tclsh driver/checks.tcl fft AC_RUN FOLDER    ac gain against a transient tone
#   tclsh driver/checks.tcl tanh TRAN_RUN FOLDER  compression against a tanh model
#
# AC_RUN and TRAN_RUN are run folders of `signoff sim signoff/txdriver.toml`.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root runner pool.tcl]

namespace eval check {
    variable fft_limit_db 0.5
    variable swing_limit 0.1
    variable frequency 1.4e9
    variable points 32
    variable tone 0.01
    variable settle_periods 20
    variable fourier_periods 20
}

# Fourier sums

# Amplitude of the fundamental of samples that span whole periods of POINTS
proc check::fundamental {samples points} {
    set count [llength $samples]
    if {$count == 0 || $count % $points} {
        error "$count samples are not whole periods of $points"
    }
    set pi [expr {acos(-1)}]
    set sine 0.0
    set cosine 0.0
    set index 0
    foreach value $samples {
        set phase [expr {2 * $pi * $index / $points}]
        set sine [expr {$sine + $value * sin($phase)}]
        set cosine [expr {$cosine + $value * cos($phase)}]
        incr index
    }
    return [expr {2 * hypot($sine, $cosine) / $count}]
}

# Fundamental of tanh(u sin) over u, the gain of a tanh stage against its
# small-signal gain at drive u
proc check::tanh_ratio {u} {
    if {$u <= 0} {
        error "tanh drive $u is not positive"
    }
    set points 2048
    set sum 0.0
    for {set index 0} {$index < $points} {incr index} {
        set phase [expr {2 * acos(-1) * $index / $points}]
        set sum [expr {$sum + tanh($u * sin($phase)) * sin($phase)}]
    }
    return [expr {2 * $sum / $points / $u}]
}

# The ac gain against a transient tone

# The signoff ac deck with a small tone added to its source and a transient
# in place of its control block. The waveform goes to tone.txt.
proc check::fft_deck {run_sp} {
    variable frequency
    variable points
    variable tone
    variable settle_periods
    variable fourier_periods
    set source "Vsource source 0 dc 0 ac 1"
    if {[regsub -all -line "^$source\$" $run_sp "$source sin(0 $tone $frequency)" run_sp] != 1} {
        error "the ac deck has no single line '$source'"
    }
    set step [format %.6e [expr {1.0 / $frequency / $points}]]
    set stop [format %.6e [expr {($settle_periods + $fourier_periods) / $frequency}]]
    set control [join [list .control \
        "save v(in) v(out)" \
        "tran $step $stop 0 $step" \
        "linearize in out" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata tone.txt in out" \
        .endc] \n]
    if {[regsub {\.control\n.*?\n\.endc} $run_sp $control run_sp] != 1} {
        error "the ac deck has no control block"
    }
    return $run_sp
}

# Columns time, in and out of a waveform file, as three lists
proc check::waveform {path} {
    set lines [split [string trim [pool::read_file $path]] \n]
    set header [lindex $lines 0]
    if {[llength $header] != 3 || [string match {*in*} [lindex $header 1]] == 0
            || [string match {*out*} [lindex $header 2]] == 0} {
        error "$path has no header of time, in and out: '$header'"
    }
    set times {}
    set ins {}
    set outs {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != 3} {
            error "$path line $row holds [llength $line] columns, not 3"
        }
        lassign $line time in out
        lappend times [pool::number $time "time on line $row of $path"]
        lappend ins [pool::number $in "in on line $row of $path"]
        lappend outs [pool::number $out "out on line $row of $path"]
    }
    return [list $times $ins $outs]
}

# Gain in dB of the last whole periods of a waveform file
proc check::tone_gain {path} {
    variable frequency
    variable points
    variable fourier_periods
    lassign [waveform $path] times ins outs
    set step [expr {1.0 / $frequency / $points}]
    set count [expr {$fourier_periods * $points}]
    if {[llength $times] < $count + 1} {
        error "$path holds [llength $times] samples, fewer than [expr {$count + 1}]"
    }

    # linearize leaves the samples evenly spaced from time zero
    set index 0
    foreach time $times {
        if {abs($time - $index * $step) > 1e-3 * $step} {
            error "$path sample $index is at $time s, not [expr {$index * $step}] s"
        }
        incr index
    }
    set first [expr {[llength $times] - 1 - $count}]
    set first [expr {$first - $first % $points}]
    set last [expr {$first + $count - 1}]
    set in [fundamental [lrange $ins $first $last] $points]
    set out [fundamental [lrange $outs $first $last] $points]
    if {!($in > 0) || !($out > 0)} {
        error "$path has no tone at in or out"
    }
    return [expr {20 * log10($out / $in)}]
}

# Verdict of two gains in dB, in either order
proc check::gains_agree {ac tone} {
    variable fft_limit_db
    set difference [expr {$tone - $ac}]
    set verdict [expr {abs($difference) <= $fft_limit_db ? "pass" : "FAIL"}]
    return [list $verdict [format "ac %.3f dB, transient tone %.3f dB, difference %+.3f dB (limit %.1f dB)" \
        $ac $tone $difference $fft_limit_db]]
}

proc check::fft {run folder} {
    set run_sp [pool::read_file [file join $run run.sp]]
    set log [pool::read_file [file join $run run.log]]
    set ac [pool::printed $log gain_db "$run/run.log"]
    if {![file isfile [file join $run cells.spice]]} {
        error "no file [file join $run cells.spice]"
    }
    set deck [fft_deck [string map [list ".include cells.spice" ".include [file normalize [file join $run cells.spice]]"] $run_sp]]
    set results [pool::require [pool::run [list [list tone $folder $deck]] 1]]
    if {[pool::failed [dict get $results tone log]]} {
        error "the transient in $folder reported an error"
    }
    return [gains_agree $ac [tone_gain [file join $folder tone.txt]]]
}

# Compression against a tanh model

# The staircase of a compression run: a list of input and output amplitudes
proc check::staircase {log what} {
    set steps {}
    set expected 0
    foreach line [split $log \n] {
        if {![string match staircase* $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "$what has a garbled staircase line: '$line'"
        }
        lassign $line word index in out
        if {$index ne $expected} {
            error "$what gives staircase step '$index' where $expected was due"
        }
        set in [pool::number $in "step $index input in $what"]
        set out [pool::number $out "step $index output in $what"]
        if {!($in > 0 && $out > 0)} {
            error "$what step $index has amplitudes $in and $out"
        }
        lappend steps [list $in $out]
        incr expected
    }
    if {[llength $steps] < 3} {
        error "$what holds [llength $steps] staircase steps, fewer than 3"
    }
    return $steps
}

# The operating levels of a compression run's deck: the supply, out and the
# switch node sn below the gain nfet
proc check::levels_deck {run_sp} {
    set control [join [list .control op \
        "let supply = v(vdd)" "let level = v(out)" "let node = v(xdut.sn)" \
        "print supply level node" .endc] \n]
    if {[regsub {\.control\n.*?\n\.endc} $run_sp $control run_sp] != 1} {
        error "the compression deck has no control block"
    }
    return $run_sp
}

# A tanh stage saturates at A on either side of its level, so A is the
# distance from out to the nearer rail, vdd above and sn below
proc check::headroom {log what} {
    set supply [pool::printed $log supply $what]
    set level [pool::printed $log level $what]
    set node [pool::printed $log node $what]
    set limit [expr {min($supply - $level, $level - $node)}]
    if {!($limit > 0)} {
        error "out at $level V has no headroom between $node and $supply V"
    }
    return $limit
}

# The stage A tanh(g v / A) with the run's small-signal gain g. Returns g and
# the model's 1 dB swing, taken against its own gain at the small step as the
# bench takes it.
proc check::tanh_model {steps limit} {
    if {!($limit > 0)} {
        error "a tanh limit of $limit V is not a limit"
    }
    lassign [lindex $steps 0] small_in small_out
    set gain [expr {$small_out / $small_in}]
    set small [tanh_ratio [expr {$gain * $small_in / $limit}]]
    set target [expr {$small * 10 ** (-1 / 20.0)}]
    set low [expr {$gain * $small_in / $limit}]
    set high 20.0
    if {[tanh_ratio $low] <= $target} {
        error "the small step is already compressed by 1 dB in the model"
    }
    for {set round 0} {$round < 80} {incr round} {
        set drive [expr {($low + $high) / 2}]
        if {[tanh_ratio $drive] > $target} {
            set low $drive
        } else {
            set high $drive
        }
    }
    set drive [expr {($low + $high) / 2}]
    return [list $gain [expr {2 * $limit * $drive * [tanh_ratio $drive]}]]
}

# Verdict of the bench's swing against the model's, in either order
proc check::swings_agree {bench model} {
    variable swing_limit
    foreach value [list $bench $model] {
        if {!($value > 0)} {
            error "a swing of $value Vpp is not a swing"
        }
    }
    set ratio [expr {$bench / $model}]
    set verdict [expr {abs($ratio - 1) <= $swing_limit ? "pass" : "FAIL"}]
    return [list $verdict [format "bench %.4f Vpp, tanh model %.4f Vpp, ratio %.4f (limit %g %%)" \
        $bench $model $ratio [expr {100 * $swing_limit}]]]
}

proc check::tanh {run folder} {
    set log [pool::read_file [file join $run run.log]]
    set what "$run/run.log"
    set bench [pool::printed $log swing_vpp $what]
    set steps [staircase $log $what]

    set run_sp [pool::read_file [file join $run run.sp]]
    if {![file isfile [file join $run cells.spice]]} {
        error "no file [file join $run cells.spice]"
    }
    set deck [levels_deck [string map [list ".include cells.spice" ".include [file normalize [file join $run cells.spice]]"] $run_sp]]
    set results [pool::require [pool::run [list [list levels $folder $deck]] 1]]
    set levels [dict get $results levels log]
    if {[pool::failed $levels]} {
        error "the operating point in $folder reported an error"
    }
    set limit [headroom $levels "$folder/run.log"]

    lassign [tanh_model $steps $limit] gain model
    lassign [swings_agree $bench $model] verdict text
    return [list $verdict [format "%s; g %.3f, A %.4f V" $text $gain $limit]]
}

proc check::main {arguments} {
    lassign $arguments kind
    switch -- $kind {
        fft {
            if {[llength $arguments] != 3} {
                error "usage: checks.tcl fft AC_RUN FOLDER"
            }
            lassign [fft [lindex $arguments 1] [lindex $arguments 2]] verdict text
        }
        tanh {
            if {[llength $arguments] != 3} {
                error "usage: checks.tcl tanh TRAN_RUN FOLDER"
            }
            lassign [tanh [lindex $arguments 1] [lindex $arguments 2]] verdict text
        }
        default {
            error "usage: checks.tcl fft AC_RUN FOLDER | tanh TRAN_RUN FOLDER"
        }
    }
    puts "$verdict $kind [file tail [lindex $arguments 1]]: $text"
    return [expr {$verdict eq "pass" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::main $argv} code]} {
        puts stderr "FAIL checks: $code"
        exit 1
    }
    exit $code
}
