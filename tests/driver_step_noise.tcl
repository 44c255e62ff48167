# Tests of the supply-step and noise benches

source [file join [file dirname [info script]] harness.tcl]

set misses {}

set typical {process tt res typical cap typical}
set options ".param vdd=1.8\n.temp 27\n.option seed=1 klu"

# settle_ns is the end of a whole period, so it is held within one period of
# the time by hand. The supply's 20 ps edge delays the stand-in by 10 ps.
set period [expr {32 * 22.32e-12}]
set edge_delay 10e-12

# Noise stand-in: a resistor from out to vss, and its density by hand
proc resistor_stand_in {ohms} {
    return ".subckt txdriver in out en vdd vss\nRout out vss $ohms\n.ends txdriver"
}

proc resistor_noise_nv {ohms} {
    set kelvin 300.15
    set boltzmann 1.380649e-23
    set pole [expr {2 * acos(-1) * 1.4e9 * $ohms * 0.25e-12}]
    return [expr {sqrt(4 * $boltzmann * $kelvin * $ohms) / hypot(1, $pole) * 1e9}]
}

# Step stand-in: a gain of 10 dB at 0.9 vdd that moves by FAST dB through a
# low pass of the supply with TAU_FAST and by SLOW dB through one with
# TAU_SLOW, each for the whole step to 1.1 vdd. The output's level follows
# the slow copy of the supply times LEVEL.
proc step_stand_in {fast tau_fast {slow 0} {tau_slow 1e-9} {level 0}} {
    return [join [list \
        ".subckt txdriver in out en vdd vss" \
        "Rin in vss 1k" \
        "Ecopy copy vss vdd vss 1" \
        "Rfast copy quick 1k" \
        "Cfast quick vss [expr {$tau_fast / 1e3}]" \
        "Rslow copy late 1k" \
        "Cslow late vss [expr {$tau_slow / 1e3}]" \
        "Bgain out vss V = $level * v(late) + v(in) * pow(10, (10 + ($fast * v(quick) + $slow * v(late) - ($fast + $slow) * 1.62) / 0.36) / 20)" \
        ".ends txdriver"] \n]
}

# The stand-in's shortfall from its final gain in dB, TIME after the step
proc step_excess {time fast tau_fast slow tau_slow} {
    set time [expr {max(0.0, $time - $::edge_delay)}]
    return [expr {-$fast * exp(-$time / $tau_fast) - $slow * exp(-$time / $tau_slow)}]
}

# The last time that the stand-in's gain lies outside 1 dB, in ns, scanned in
# 1 ps steps back from the end of the run
proc step_settle_by_hand {fast tau_fast {slow 0} {tau_slow 1e-9}} {
    for {set time 140e-9} {$time > 0} {set time [expr {$time - 1e-12}]} {
        if {abs([step_excess $time $fast $tau_fast $slow $tau_slow]) > 1} {
            return [expr {$time * 1e9}]
        }
    }
    return 0.0
}

# The final value's shortfall from the settled gain in dB: the mean linear
# gain over the last 70 periods of 196, with the step after 5
proc step_gap_by_hand {change tau} {
    set from [expr {(196 - 75) * $::period}]
    set span [expr {70 * $::period}]
    set count 20000
    set total 0.0
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$from + ($index + 0.5) * $span / $count}]
        set total [expr {$total + pow(10, [step_excess $time $change $tau 0 1e-9] / 20.0)}]
    }
    return [expr {-20 * log10($total / $count)}]
}

proc step_on {stand_in} {
    return [bench_on benches/step.sp $stand_in $::options]
}

# A figure that must be absent from a run that printed no error
proc absent {output name} {
    expect {![regexp -line "^$name\\s*=" $output]} "$name was printed: $output"
}

# Noise

case noise_resistor_by_hand {
    foreach ohms {200 1000 2000} {
        set output [bench_on benches/noise.sp [resistor_stand_in $ohms] $::options]
        set density [printed $output vn_out_nv]
        set hand [resistor_noise_nv $ohms]
        expect {abs($density - $hand) < 0.01 * $hand} "$ohms ohm: vn_out_nv $density, by hand $hand"
    }
}

case noise_drawn_under_klu {
    set output [bench_at benches/noise.sp $::typical 27 1.8]
    set density [printed $output vn_out_nv]
    expect {$density > 1 && $density < 100} "vn_out_nv $density nV/rtHz on the schematic at tt"
}

# Without its own solver option the deck stops under the run's KLU
case noise_needs_sparse {
    set status [catch {bench_at benches/noise.sp $::typical 27 1.8 build/driver/txdriver.spice [list "option sparse\n" ""]} message]
    expect {$status == 1} "the deck ran without option sparse"
    expect {[string first "not (yet) supported with 'option KLU'" $message] >= 0} "no KLU message: $message"
    absent $message vn_out_nv
}

# Supply step on stand-ins

case step_rising_by_hand {
    set output [step_on [step_stand_in 6 8e-9]]
    set settle [printed $output settle_ns]
    set hand [step_settle_by_hand 6 8e-9]
    expect {abs($settle - $hand) < $::period * 1e9} "settle_ns $settle, by hand $hand"
    set before [printed $output gain_before_db]
    set final [printed $output final_gain_db]
    expect {abs($before - 10) < 0.01 && abs($final - 16) < 0.01} "gain $before dB before and $final dB after, not 10 and 16"
}

case step_falling_by_hand {
    set output [step_on [step_stand_in -6 8e-9]]
    set settle [printed $output settle_ns]
    set hand [step_settle_by_hand -6 8e-9]
    expect {abs($settle - $hand) < $::period * 1e9} "settle_ns $settle, by hand $hand"
    set before [printed $output gain_before_db]
    set final [printed $output final_gain_db]
    expect {abs($before - 10) < 0.01 && abs($final - 4) < 0.01} "gain $before dB before and $final dB after, not 10 and 4"
}

# A fast move one way and a slow one the other: the later excursion counts,
# whichever side of the window it is on
case step_last_excursion_above {
    set output [step_on [step_stand_in 8 2e-9 -6 10e-9]]
    set settle [printed $output settle_ns]
    set hand [step_settle_by_hand 8 2e-9 -6 10e-9]
    expect {abs($settle - $hand) < $::period * 1e9} "settle_ns $settle, by hand $hand"
}

case step_last_excursion_below {
    set output [step_on [step_stand_in -8 2e-9 6 10e-9]]
    set settle [printed $output settle_ns]
    set hand [step_settle_by_hand -8 2e-9 6 10e-9]
    expect {abs($settle - $hand) < $::period * 1e9} "settle_ns $settle, by hand $hand"
}

# The output's level moving by 0.36 V as the gain settles, as the driver's
# does
case step_moving_level {
    set output [step_on [step_stand_in 6 8e-9 0 8e-9 1]]
    set settle [printed $output settle_ns]
    set hand [step_settle_by_hand 6 8e-9]
    expect {abs($settle - $hand) < $::period * 1e9} "settle_ns $settle, by hand $hand"
}

# A change just inside the 1 dB window never leaves it; one just outside does
case step_window_edge {
    set output [step_on [step_stand_in 0.9 8e-9]]
    set settle [printed $output settle_ns]
    expect {$settle == 0} "settle_ns $settle for a 0.9 dB change"

    set output [step_on [step_stand_in 1.1 8e-9]]
    set settle [printed $output settle_ns]
    set hand [step_settle_by_hand 1.1 8e-9]
    expect {$settle > 0 && abs($settle - $hand) < $::period * 1e9} "settle_ns $settle for a 1.1 dB change, by hand $hand"
}

# A run that ends 0.1 dB or more from the settled gain gives no figure. The
# time constant that leaves exactly 0.1 dB is found by bisection.
case step_unsettled_run {
    set short 1e-9
    set long 100e-9
    for {set round 0} {$round < 40} {incr round} {
        set middle [expr {($short + $long) / 2}]
        if {[step_gap_by_hand 6 $middle] < 0.1} {
            set short $middle
        } else {
            set long $middle
        }
    }
    foreach factor {0.9 1.1} {
        set tau [expr {$factor * $short}]
        set output [step_on [step_stand_in 6 $tau]]
        set gap [expr {[printed $output ac_gain_db] - [printed $output final_gain_db]}]
        set hand [step_gap_by_hand 6 $tau]
        expect {abs($gap - $hand) < 0.01} "time constant $tau: final value [format %.4f $gap] dB under the ac gain, by hand [format %.4f $hand]"
        if {$factor < 1} {
            printed $output settle_ns
        } else {
            absent $output settle_ns
        }
    }
}

# A dead input or output gives no figure and no error line
case step_dead_input {
    set stand_in [string map {"Rin in vss 1k" "Rin in vss 1m"} [step_stand_in 6 8e-9]]
    set output [step_on $stand_in]
    absent $output settle_ns
    absent $output final_gain_db
}

case step_dead_output {
    set output [step_on ".subckt txdriver in out en vdd vss\nRin in vss 1k\nRout out vss 1k\n.ends txdriver"]
    absent $output settle_ns
    absent $output final_gain_db
}

# The drawn design on the schematic at tt

case step_drawn {
    set output [bench_at benches/step.sp $::typical 27 1.8]
    set settle [printed $output settle_ns]
    set before [printed $output gain_before_db]
    set final [printed $output final_gain_db]
    expect {$settle > 0} "settle_ns $settle"
    expect {$final > $before} "gain $before dB before the step and $final dB after"

    # twice as long a run
    set output [bench_at benches/step.sp $::typical 27 1.8 build/driver/txdriver.spice \
        {"let periods = 196" "let periods = 392"}]
    set longer [printed $output settle_ns]
    expect {abs($longer - $settle) <= 0.05 * $settle} "settle_ns $settle, $longer over twice the run"
}

run_cases $misses
