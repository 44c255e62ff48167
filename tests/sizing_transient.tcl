# The start-up and compression decks on behavioural stand-ins with known answers

source [file join [file dirname [info script]] harness.tcl]
source runner/pool.tcl
source sizing/transient.tcl

set folder [file join $root build tests sizing_transient]
set standins [file join $root tests cases sizing_transient_standins.spice]
set header ".temp 27\n.param vdd=1.8"

proc near {value expected tolerance what} {
    expect {abs($value - $expected) <= $tolerance} "$what is $value, expected $expected within $tolerance"
}

# Answers

# Time from the edge until the stand-in's gain is 1 dB below its final value,
# for a first-order rise driven through a ramp of the given length
proc rise_settle_ns {tau ramp} {
    set start [expr {$tau / $ramp * (exp($ramp / $tau) - 1)}]
    return [expr {$tau * log($start / (1 - 10 ** (-1 / 20.0))) * 1e9}]
}

# Output fundamental of top * tanh(gain * a * sin(x) / top)
proc tanh_fundamental {a gain top} {
    set points 720
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set x [expr {2 * $pi * $k / $points}]
        set sum [expr {$sum + $top * tanh($gain * $a * sin($x) / $top) * sin($x)}]
    }
    return [expr {2 * $sum / $points}]
}

# Input amplitude where the gain is 1 dB below the gain at the smallest step
proc tanh_1db {gain top smallest} {
    set target [expr {[tanh_fundamental $smallest $gain $top] / $smallest * 10 ** (-1 / 20.0)}]
    set low $smallest
    set high 10.0
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[tanh_fundamental $middle $gain $top] / $middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Runs

set jobs {}
foreach {name instance} {
    rise_fast "Xdut in out vdd en 0 standin_rise gain=4 tau=10n"
    rise_slow "Xdut in out vdd en 0 standin_rise gain=4 tau=30n"
    rise_weak "Xdut in out vdd en 0 standin_rise gain=2 tau=10n"
    enable_missing "Xdut in out vdd en 0 standin_absent"
} {
    lappend jobs [list $name [file join $folder $name] [transient::enable_deck $header $standins $instance]]
}
foreach {name instance} {
    tanh "Xdut in out vdd en 0 standin_tanh gain=4 top=0.5"
    linear "Xdut in out vdd en 0 standin_linear gain=4"
    compression_missing "Xdut in out vdd en 0 standin_absent"
} {
    lappend jobs [list $name [file join $folder $name] [transient::compression_deck $header ".include $standins" $instance]]
}
set started [clock milliseconds]
set results [pool::run $jobs]
puts "ran [llength $jobs] decks in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

proc run_log {name} {
    return [dict get $::results $name log]
}

# Start-up

case enable_fast_rise {
    set figures [transient::enable_figures [run_log rise_fast]]
    near [dict get $figures vout_before_v] 1.8 0.001 vout_before_v
    near [dict get $figures final_gain_db] [expr {20 * log10(4)}] 0.1 final_gain_db
    expect {[dict get $figures settle_valid] == 1} "settle_valid is [dict get $figures settle_valid]"
    set expected [rise_settle_ns 10e-9 100e-12]
    near [dict get $figures settle_ns] $expected [expr {0.03 * $expected}] settle_ns
}

case enable_slow_rise {
    set figures [transient::enable_figures [run_log rise_slow]]
    set expected [rise_settle_ns 30e-9 100e-12]
    near [dict get $figures settle_ns] $expected [expr {0.03 * $expected}] settle_ns
    set fast [dict get [transient::enable_figures [run_log rise_fast]] settle_ns]
    expect {$fast < [dict get $figures settle_ns]} "the faster rise settles at $fast ns, the slower at [dict get $figures settle_ns] ns"
}

case enable_low_gain_prints_no_settle {
    set figures [transient::enable_figures [run_log rise_weak]]
    near [dict get $figures final_gain_db] [expr {20 * log10(2)}] 0.1 final_gain_db
    expect {[dict get $figures settle_valid] == 0} "settle_valid is [dict get $figures settle_valid]"
    expect {![dict exists [transient::values [run_log rise_weak]] settle_ns]} "settle_ns printed for a gain of 6 dB"
}

# Compression

case compression_tanh {
    set figures [transient::compression_figures [run_log tanh]]
    near [dict get $figures small_gain_db] [expr {20 * log10(4)}] 0.1 small_gain_db
    expect {[dict get $figures swing_valid] == 1} "swing_valid is [dict get $figures swing_valid]"
    set input [tanh_1db 4 0.5 $transient::first_amplitude]
    set swing [expr {2 * [tanh_fundamental $input 4 0.5]}]
    near [dict get $figures swing_vpp] $swing [expr {0.03 * $swing}] swing_vpp
    near [dict get $figures in_1db_v] $input [expr {0.03 * $input}] in_1db_v
}

case compression_linear_prints_no_swing {
    set figures [transient::compression_figures [run_log linear]]
    near [dict get $figures small_gain_db] [expr {20 * log10(4)}] 0.1 small_gain_db
    expect {[dict get $figures swing_valid] == 0} "swing_valid is [dict get $figures swing_valid]"
    expect {![dict exists [transient::values [run_log linear]] swing_vpp]} "swing_vpp printed for a linear stage"
}

# Missing figures

case enable_run_without_figures_fails {
    expect {[catch {transient::enable_figures [run_log enable_missing]}]} "enable_figures accepted a run that printed nothing"
}

case compression_run_without_figures_fails {
    expect {[catch {transient::compression_figures [run_log compression_missing]}]} "compression_figures accepted a run that printed nothing"
}

case settle_valid_without_settle_fails {
    set text "vout_before_v = 1.8\nfinal_gain_db = 12\nsettle_valid = 1\n"
    expect {[catch {transient::enable_figures $text} message]} "enable_figures accepted settle_valid = 1 without settle_ns"
    expect {[string match *settle_ns* $message]} "message does not name settle_ns: $message"
}

case swing_valid_without_swing_fails {
    set text "small_gain_db = 12\nswing_valid = 1\nin_1db_v = 0.1\n"
    expect {[catch {transient::compression_figures $text} message]} "compression_figures accepted swing_valid = 1 without swing_vpp"
    expect {[string match *swing_vpp* $message]} "message does not name swing_vpp: $message"
}

case error_line_fails {
    set text "small_gain_db = 12\nError: the transient ended early at amplitude 0.1\nswing_valid = 0\n"
    expect {[catch {transient::compression_figures $text}]} "compression_figures accepted a run that reported an error"
}

run_cases
