# Fits the driver's behavioural model to the extracted figures and writes it
# as Verilog-A. Usage: tclsh models/fit.tcl ?FIGURES? ?MODEL?

namespace eval fit {
    variable frequency 1.4e9
    variable load 0.25e-12
    variable steps 22
}

# A figures file as a dict of name and value. Comments and blank lines are
# skipped, and any other line that is not one name and one plain number fails.
proc fit::read {path} {
    if {![file isfile $path]} {
        error "no figures file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][\w.]*)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$} $line -> name value]} {
            error "$path:$number: not a name and a number: '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$path:$number: $name given twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    if {![dict size $figures]} {
        error "$path holds no figures"
    }
    return $figures
}

proc fit::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the figures have no $name"
    }
    return [dict get $figures $name]
}

# The staircase of the compression run as a list of input and output amplitudes
proc fit::staircase {figures} {
    variable steps
    set pairs {}
    for {set step 0} {$step < $steps} {incr step} {
        set in [figure $figures tran.staircase.$step.in_v]
        set out [figure $figures tran.staircase.$step.out_v]
        if {!($in > 0 && $out > 0)} {
            error "staircase step $step has amplitudes $in and $out, not both positive"
        }
        lappend pairs $in $out
    }
    return $pairs
}

# The staircase up to and including its first step compressed by 1 dB or
# more against the first step
proc fit::up_to_1db {pairs} {
    lassign $pairs in out
    set small [expr {20 * log10($out / $in)}]
    for {set step 1} {$step < [llength $pairs] / 2} {incr step} {
        lassign [lrange $pairs [expr {2 * $step}] end] in out
        if {20 * log10($out / $in) <= $small - 1} {
            return [lrange $pairs 0 [expr {2 * $step + 1}]]
        }
    }
    error "the staircase never compresses by 1 dB"
}

# Fundamental of tanh(x sin t) over one period
proc fit::tanh_fundamental {x} {
    set points 64
    set sum 0.0
    for {set n 0} {$n < $points} {incr n} {
        set sine [expr {sin(2 * acos(-1) * $n / $points)}]
        set sum [expr {$sum + tanh($x * $sine) * $sine}]
    }
    return [expr {2 * $sum / $points}]
}

# For a saturating input amplitude u = A / g, the least-squares g in dB and
# the squared error left
proc fit::tanh_error {pairs u} {
    set residuals {}
    foreach {in out} $pairs {
        lappend residuals [expr {20 * log10($out / ($u * [tanh_fundamental [expr {$in / $u}]]))}]
    }
    set mean [expr {[::tcl::mathop::+ {*}$residuals] / [llength $residuals]}]
    set error 0.0
    foreach residual $residuals {
        set error [expr {$error + ($residual - $mean) ** 2}]
    }
    return [list $mean $error]
}

# Least squares in dB of A tanh(g v / A), driven by a sine, over the staircase.
# For each A / g the best g follows in closed form, so only A / g is searched,
# first on a log grid and then by golden section. Returns A, g and the rms
# error in dB.
proc fit::tanh_fit {pairs} {
    set inputs {}
    foreach {in out} $pairs {
        lappend inputs $in
    }
    set low [expr {log([::tcl::mathfunc::min {*}$inputs] / 10)}]
    set high [expr {log([::tcl::mathfunc::max {*}$inputs] * 100)}]
    set points 200
    set best {}
    for {set n 0} {$n <= $points} {incr n} {
        set at [expr {$low + ($high - $low) * $n / $points}]
        set error [lindex [tanh_error $pairs [expr {exp($at)}]] 1]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $at $error]
        }
    }
    set width [expr {($high - $low) / $points}]
    set left [expr {[lindex $best 0] - $width}]
    set right [expr {[lindex $best 0] + $width}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set n 0} {$n < 60} {incr n} {
        set one [expr {$right - $ratio * ($right - $left)}]
        set two [expr {$left + $ratio * ($right - $left)}]
        if {[lindex [tanh_error $pairs [expr {exp($one)}]] 1] < [lindex [tanh_error $pairs [expr {exp($two)}]] 1]} {
            set right $two
        } else {
            set left $one
        }
    }
    set u [expr {exp(($left + $right) / 2)}]
    lassign [tanh_error $pairs $u] gain_db error
    set g [expr {10 ** ($gain_db / 20)}]
    set rms [expr {sqrt($error / ([llength $pairs] / 2))}]
    return [list [expr {$g * $u}] $g $rms]
}

# Complex arithmetic on pairs of real and imaginary parts
proc fit::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::inverse {a} {
    lassign $a ar ai
    set square [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {$ar / $square}] [expr {-$ai / $square}]]
}

proc fit::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# The model's parameters from the figures, as a dict, with the tanh fit's
# A, g and rms error under the names tanh_a, tanh_g and tanh_rms_db
proc fit::parameters {figures} {
    variable frequency
    variable load
    set omega [expr {2 * acos(-1) * $frequency}]
    set vdd [figure $figures point.vdd_v]
    if {!($vdd > 0)} {
        error "the supply of the figures is $vdd V"
    }

    # Input: a resistor in series with a capacitor
    set resistance [figure $figures characterize.zin_re_ohm]
    set reactance [figure $figures characterize.zin_im_ohm]
    if {!($resistance > 0 && $reactance < 0)} {
        error "input impedance $resistance + j $reactance ohm is not a resistor in series with a capacitor"
    }
    dict set model r_in $resistance
    dict set model c_in [expr {-1 / ($omega * $reactance)}]

    # Output: a conductance beside a capacitor
    lassign [inverse [list [figure $figures characterize.zout_re_ohm] [figure $figures characterize.zout_im_ohm]]] conductance susceptance
    if {!($conductance > 0 && $susceptance > 0)} {
        error "output admittance $conductance + j $susceptance S is not a conductance beside a capacitor"
    }
    dict set model g_out $conductance
    dict set model c_out [expr {$susceptance / $omega}]

    # Gain: gm behind a first-order lag drives the output admittance and the
    # load, so -H (Yout + jwCL) = gm / (1 + jw tau)
    set gain [expr {10 ** ([figure $figures characterize.gain_db] / 20)}]
    set phase [expr {[figure $figures characterize.gain_phase_deg] * acos(-1) / 180}]
    set drive [list $conductance [expr {$susceptance + $omega * $load}]]
    set transfer [times [list [expr {-$gain * cos($phase)}] [expr {-$gain * sin($phase)}]] $drive]
    set lag [expr {-atan2([lindex $transfer 1], [lindex $transfer 0])}]
    if {!($lag >= 0 && $lag < acos(-1) / 2)} {
        error "the gain's phase [figure $figures characterize.gain_phase_deg] degrees needs a lag of [format %.1f [expr {$lag * 180 / acos(-1)}]] degrees, outside 0 to 90"
    }
    set tau [expr {tan($lag) / $omega}]
    set gm [expr {[magnitude $transfer] * hypot(1, $omega * $tau)}]
    dict set model gm $gm
    dict set model tau_lag $tau

    # Compression: the tanh's saturating input amplitude A / g sets i_max, and
    # the small-signal gain stays the ac gain's. The fit stops at the first
    # step compressed by 1 dB, because past it the extracted stage limits
    # harder than a tanh and would pull the 1 dB point in.
    lassign [tanh_fit [up_to_1db [staircase $figures]]] amplitude slope rms
    dict set model i_max [expr {$gm * $amplitude / $slope / hypot(1, $omega * $tau)}]

    # Levels and supply current
    dict set model level_on [expr {[figure $figures characterize.vout_on_v] / $vdd}]
    dict set model drop_off [figure $figures leak.vout_drop_v]
    set off [expr {[figure $figures leak.idd_off_ua] * 1e-6 / $vdd}]
    set on [expr {[figure $figures op.idd_ma] * 1e-3 / $vdd}]
    if {!($off > 0 && $on > $off)} {
        error "supply currents [figure $figures op.idd_ma] mA on and [figure $figures leak.idd_off_ua] uA off are not ordered and positive"
    }
    dict set model g_off $off
    dict set model g_on [expr {$on - $off}]

    # Start-up: en is delayed by a first-order filter and a threshold at half
    # the supply, then the gain rises as 1 - exp(-t / tau_on). The settling
    # time and the time at half the final gain give the two constants.
    set settle [figure $figures enable.settle_ns]
    set half [figure $figures enable.rise_half_ns]
    set within [expr {log(1 / (1 - 10 ** (-1 / 20.0)))}]
    set tau_on [expr {($settle - $half) / ($within - log(2))}]
    set delay [expr {$settle - $within * $tau_on}]
    if {!($tau_on > 0 && $delay > 0)} {
        error "settle_ns $settle and rise_half_ns $half give tau_on $tau_on ns and a delay of $delay ns, not both positive"
    }
    dict set model tau_on [expr {$tau_on * 1e-9}]
    dict set model tau_delay [expr {$delay * 1e-9 / log(2)}]

    dict set model tanh_a $amplitude
    dict set model tanh_g $slope
    dict set model tanh_rms_db $rms
    return $model
}

proc fit::verilog {model source} {
    set values {}
    foreach name {r_in c_in gm tau_lag i_max g_out c_out level_on drop_off g_on g_off tau_delay tau_on} {
        dict set values @$name@ [format %.6g [dict get $model $name]]
    }
    dict set values @source@ $source
    return [string map $values {// Generated by models/fit.tcl from @source@. Do not edit it, rerun the script.

`include "disciplines.vams"

module txdriver_va(in, out, en, vdd, vss);
    inout in, out, en, vdd, vss;
    electrical in, out, en, vdd, vss;
    electrical gate, lagged, en_delayed, state;

    parameter real r_in = @r_in@ from (0:inf);
    parameter real c_in = @c_in@ from (0:inf);
    parameter real gm = @gm@ from (0:inf);
    parameter real tau_lag = @tau_lag@ from [0:inf);
    parameter real i_max = @i_max@ from (0:inf);
    parameter real g_out = @g_out@ from (0:inf);
    parameter real c_out = @c_out@ from [0:inf);
    parameter real level_on = @level_on@ from (0:1);
    parameter real drop_off = @drop_off@;
    parameter real g_on = @g_on@ from [0:inf);
    parameter real g_off = @g_off@ from [0:inf);
    parameter real tau_delay = @tau_delay@ from (0:inf);
    parameter real tau_on = @tau_on@ from (0:inf);
    parameter real en_width = 0.05 from (0:inf);

    real on, target;

    analog begin
        // input, coupled through a capacitor as the gates are
        I(in, gate) <+ V(in, gate) / r_in;
        I(gate, vss) <+ c_in * ddt(V(gate, vss));

        // Start-up: en is delayed by a first-order lag and a threshold at half
        // the supply, then the state rises with tau_on. Both are voltages on
        // internal nodes of unit conductance.
        I(en_delayed, vss) <+ V(en_delayed, vss) - V(en, vss) + tau_delay * ddt(V(en_delayed, vss));
        I(state, vss) <+ V(state, vss) - 0.5 * (1 + tanh((V(en_delayed, vss) - 0.5 * V(vdd, vss)) / en_width))
            + tau_on * ddt(V(state, vss));
        on = V(state, vss);

        // Gain stage. While disabled the output sits just under the supply,
        // where the hold pfet keeps the driver's own.
        I(lagged, vss) <+ V(lagged, vss) - V(in, vss) + tau_lag * ddt(V(lagged, vss));
        target = on * level_on * V(vdd, vss) + (1 - on) * (V(vdd, vss) - drop_off);
        I(out, vss) <+ g_out * (V(out, vss) - target) + c_out * ddt(V(out, vss))
            + on * i_max * tanh(gm * V(lagged, vss) / i_max);

        // supply
        I(vdd, vss) <+ V(vdd, vss) * (g_off + on * g_on);
    end
endmodule
}]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    set source [expr {$argc > 0 ? [lindex $argv 0] : "models/txdriver_fit.txt"}]
    set target [expr {$argc > 1 ? [lindex $argv 1] : "models/txdriver.va"}]
    set model [fit::parameters [fit::read $source]]
    set channel [open $target w]
    puts -nonewline $channel [fit::verilog $model $source]
    close $channel
    foreach name [lsort [dict keys $model]] {
        puts [format "%-12s %.6g" $name [dict get $model $name]]
    }
    puts "wrote $target"
}
