# Tests of the compression bench: stand-ins with known answers, the step
# length, and the swing against the supply headroom

source [file join [file dirname [info script]] harness.tcl]
source sizing/corners.tcl
source driver/checks.tcl

set misses {}

set rin 1000.0
set divider [expr {$rin / ($rin + 50)}]

proc stand_in {output} {
    return [join [list \
        ".subckt txdriver in out en vdd vss" \
        "Rin in vss $::rin" \
        $output \
        "Rout a out 1" \
        ".ends txdriver"] \n]
}

proc tran_on {output {edits {}}} {
    set text [pool::deck benches/tran.sp]
    file mkdir build/tests/driver_tran
    set path build/tests/driver_tran/tran.sp
    set channel [open $path w]
    puts -nonewline $channel [edited $text $edits]
    close $channel
    return [bench_on $path [stand_in $output] ".param vdd=1.8"]
}

# The bench's staircase, read from its parameters
proc deck_parameter {name} {
    set text [pool::deck benches/tran.sp]
    expect {[regexp -line "^\\.param $name = (\\S+)$" $text -> value]} "benches/tran.sp sets no $name"
    return $value
}

proc top_amplitude {} {
    return [expr {[deck_parameter first_amplitude] * 10 ** (([deck_parameter steps] - 2) * [deck_parameter step_db] / 20.0)}]
}

# The 1 dB point of A tanh(g v / A) against the gain at the small step:
# returns the input amplitude at the pin and the output swing
proc tanh_answer {limit gain} {
    set small_u [expr {$gain * [deck_parameter small_amplitude] * $::divider / $limit}]
    set small [check::tanh_ratio $small_u]
    set target [expr {$small * 10 ** (-1 / 20.0)}]
    set low $small_u
    set high 10.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[check::tanh_ratio $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set input [expr {$low * $limit / $gain}]
    return [list $input [expr {2 * $input * $gain * $target}]]
}

proc tanh_stage {limit gain} {
    return "Bout a vss V = $limit * tanh($gain * v(in) / $limit)"
}

proc compression_at_top {limit gain} {
    set small [check::tanh_ratio [expr {$gain * [deck_parameter small_amplitude] * $::divider / $limit}]]
    set top [check::tanh_ratio [expr {$gain * [top_amplitude] * $::divider / $limit}]]
    return [expr {20 * log10($small / $top)}]
}

# The limit for which the top step is compressed by DB, by bisection
proc limit_for {db gain} {
    set low 0.1
    set high 100.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[compression_at_top $middle $gain] > $db} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc no_swing {output} {
    expect {![regexp -line {^\s*(swing_vpp|in_1db_v)\s*=} $output]} "a 1 dB point was printed: $output"
}

case tran_linear_stage {
    set output [tran_on "Eamp a vss in vss 10"]
    set gain [printed $output small_gain_db]
    expect {abs($gain - 20) < 0.01} "small_gain_db $gain for a gain of ten"
    no_swing $output
}

# Linear interpolation over a 1 dB step leaves up to about 0.6 % on a tanh
case tran_tanh_stage_by_hand {
    lassign [tanh_answer 1.5 10] input swing
    set output [tran_on [tanh_stage 1.5 10]]
    set got [printed $output in_1db_v]
    expect {abs($got - $input) < 0.01 * $input} "in_1db_v $got, by hand $input"
    set got [printed $output swing_vpp]
    expect {abs($got - $swing) < 0.01 * $swing} "swing_vpp $got, by hand $swing"
}

# A larger limit moves the 1 dB point up with it
case tran_tanh_stage_scales {
    lassign [tanh_answer 3.0 10] input swing
    set output [tran_on [tanh_stage 3.0 10]]
    set got [printed $output swing_vpp]
    expect {abs($got - $swing) < 0.01 * $swing} "swing_vpp $got, by hand $swing"
}

# The top step compressed by just under and just over 1 dB
case tran_top_step_short_of_1db {
    set output [tran_on [tanh_stage [limit_for 0.95 10] 10]]
    printed $output small_gain_db
    no_swing $output
}

case tran_top_step_past_1db {
    set limit [limit_for 1.05 10]
    lassign [tanh_answer $limit 10] input swing
    set output [tran_on [tanh_stage $limit 10]]
    set got [printed $output swing_vpp]
    expect {abs($got - $swing) < 0.01 * $swing} "swing_vpp $got, by hand $swing"
}

case tran_ended_early {
    set output [tran_on [tanh_stage 1.5 10] [list "let stop = steps * length_per_step * period" "let stop = steps * length_per_step * period / 2"]]
    no_swing $output
    expect {[string first "ended early" $output] >= 0} "no word that the run ended early: $output"
}

case tran_garbled_deck {
    fails {tran_on [tanh_stage 1.5 10] [list ".param steps = 22" ".param steps = many"]} {ngspice}
}

# The drawn driver's schematic at the row's worst point

set worst {process ss res high cap high}

proc driver_swing {{edits {}}} {
    set output [bench_at benches/tran.sp $::worst -40 1.62 build/driver/txdriver.spice $edits]
    return [printed $output swing_vpp]
}

case tran_longer_steps {
    set swing [driver_swing]
    set settle [deck_parameter settle]
    set fourier [deck_parameter fourier]
    set longer [driver_swing [list ".param settle = $settle" ".param settle = [expr {2 * $settle}]" \
        ".param fourier = $fourier" ".param fourier = [expr {2 * $fourier}]"]]
    expect {abs($longer - $swing) < 0.02 * $longer} "swing $swing Vpp, with steps twice as long $longer Vpp"
}

# A tanh stage saturates at its headroom A, and its 1 dB swing is 1.27 A. Take
# A as the nearer rail's distance from the output's level, the switch node
# below and vdd above.
case tran_swing_against_headroom {
    set swing [driver_swing]
    set output [bench_on benches/op.sp "" [join [list \
        [corners::header $::worst -40 1.62] \
        ".include [file normalize build/driver/txdriver.spice]"] \n] \
        ".control\nop\nlet level = v(out)\nlet node = v(xdut.sn)\nprint level node\n.endc"]
    set out [printed $output level]
    set node [printed $output node]
    set headroom [expr {min(1.62 - $out, $out - $node)}]
    lassign [tanh_answer $headroom 10] input by_hand
    expect {abs($swing / $by_hand - 1) < 0.3} "swing $swing Vpp, from the headroom of $headroom V $by_hand Vpp"
}

run_cases $misses
