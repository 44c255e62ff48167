# Tests of the driver's Verilog-A model against the extracted figures

source [file join [file dirname [info script]] harness.tcl]
source models/fit.tcl

set misses {}
set folder build/tests/model
file mkdir $folder

# Compiling

# Compile a Verilog-A file into an OSDI library with openvaf, or with the
# compiler given; fails with openvaf's own message, colours taken out
proc compile {source target {compiler openvaf}} {
    if {![file isfile $source]} {
        error "no model source $source"
    }
    file delete -force $target
    lassign [command {*}$compiler $source -o $target] code output
    regsub -all {\x1b\[[0-9;]*m} $output {} output
    if {$code != 0} {
        error "openvaf could not compile $source (exit code $code):\n[string trim $output]"
    }
    if {![file isfile $target] || [file size $target] == 0} {
        error "$compiler compiled $source but wrote no $target"
    }
    return $target
}

# Benches on the model

# Run a bench deck on the model wrapper at 27 C and 1.8 V under the options
# that signoff writes. The model holds no kit device, so no kit models are read.
proc model_bench {deck osdi {edits {}}} {
    set header [join [list \
        "* run on the model, 1.8 V, 27 C" \
        ".option seed=1 klu" \
        ".temp 27" \
        ".param vdd=1.8" \
        ".include [file normalize models/txdriver_model.spice]"] \n]
    set path [file join $::folder [file tail $deck]]
    pool::write $path [edited [pool::deck $deck] $edits]
    return [bench_on $path "" $header "" [list "osdi [file normalize $osdi]"]]
}

# Every compared figure of the model, from the five benches, as a dict
proc model_figures {osdi} {
    set figures {}
    foreach {bench names} {
        op {idd_ma}
        ac {gain_db}
        tran {small_gain_db swing_vpp}
        leak {idd_off_ua vout_drop_v}
        enable {vout_before_v final_gain_db settle_ns}
    } {
        set output [model_bench benches/$bench.sp $osdi]
        foreach name $names {
            dict set figures $bench.$name [pool::printed $output $name "the model's $bench run"]
        }
    }
    return $figures
}

# Comparison with the extraction

# Each compared figure with its tolerance, absolute or relative
set tolerances {
    ac.gain_db {absolute 0.5}
    tran.swing_vpp {relative 0.10}
    enable.settle_ns {relative 0.20}
    op.idd_ma {relative 0.05}
    leak.idd_off_ua {relative 0.05}
}

# Compare the model's figures with the extracted ones; returns a line for
# each, or fails naming every figure out of its tolerance, missing or not a
# number
proc compare {modelled extracted} {
    set lines {}
    set problems {}
    dict for {name tolerance} $::tolerances {
        lassign $tolerance kind bound
        set values {}
        foreach {side figures} [list model $modelled extraction $extracted] {
            if {![dict exists $figures $name]} {
                lappend problems "$name: the $side has no figure"
                continue
            }
            if {[catch {pool::number [dict get $figures $name] "$name of the $side"} value]} {
                lappend problems $value
                continue
            }
            lappend values $value
        }
        if {[llength $values] != 2} {
            continue
        }
        lassign $values model extraction
        if {$kind eq "absolute"} {
            set difference [expr {$model - $extraction}]
            set text [format "%+.4g" $difference]
        } else {
            if {!($extraction > 0)} {
                lappend problems "$name: the extraction's $extraction gives no relative difference"
                continue
            }
            set difference [expr {$model / $extraction - 1}]
            set text [format "%+.2f %%" [expr {100 * $difference}]]
        }
        set line "$name: model [format %.6g $model], extraction [format %.6g $extraction], $text"
        if {abs($difference) > $bound} {
            lappend problems "$line, outside $kind $bound"
        }
        lappend lines $line
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $lines
}

# The extracted figures moved on one figure to a factor or by an offset
proc moved {figures name kind by} {
    set value [dict get $figures $name]
    if {$kind eq "absolute"} {
        dict set figures $name [expr {$value + $by}]
    } else {
        dict set figures $name [expr {$value * (1 + $by)}]
    }
    return $figures
}

set extracted [fit::read models/txdriver_fit.txt]

case compare_inside_each_tolerance {
    dict for {name tolerance} $::tolerances {
        lassign $tolerance kind bound
        foreach sign {1 -1} {
            compare [moved $::extracted $name $kind [expr {$sign * 0.98 * $bound}]] $::extracted
        }
    }
}

case compare_just_past_each_tolerance {
    dict for {name tolerance} $::tolerances {
        lassign $tolerance kind bound
        foreach sign {1 -1} {
            fails {compare [moved $::extracted $name $kind [expr {$sign * 1.02 * $bound}]] $::extracted} [list $name outside]
        }
    }
}

case compare_missing_figure {
    dict for {name tolerance} $::tolerances {
        fails {compare [dict remove $::extracted $name] $::extracted} [list $name "the model has no figure"]
        fails {compare $::extracted [dict remove $::extracted $name]} [list $name "the extraction has no figure"]
    }
}

case compare_garbled_figure {
    foreach garbled {"" 1.2.3 nan inf 0x10 "1 mA"} {
        fails {compare [dict replace $::extracted op.idd_ma $garbled] $::extracted} {op.idd_ma "not a number"}
        fails {compare $::extracted [dict replace $::extracted leak.idd_off_ua $garbled]} {leak.idd_off_ua "not a number"}
    }
}

case compare_names_every_miss {
    set modelled [moved $::extracted ac.gain_db absolute 0.6]
    set modelled [moved $modelled enable.settle_ns relative -0.3]
    fails {compare $modelled $::extracted} {ac.gain_db enable.settle_ns}
}

# The figures file

proc written {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

case figures_file_missing {
    fails {fit::read [file join $::folder no_such_figures.txt]} {"no figures file"}
}

case figures_file_garbled {
    fails {fit::read [written garbled.txt "# figures\nop.idd_ma 0.86\nac.gain_db eleven\n"]} {garbled.txt:3 ac.gain_db}
    fails {fit::read [written twice.txt "op.idd_ma 0.86\nop.idd_ma 0.87\n"]} {twice.txt:2 "given twice"}
    fails {fit::read [written empty.txt "# nothing\n\n"]} {"no figures"}
}

case figures_file_read {
    set figures [fit::read [written good.txt "# header\n\nop.idd_ma 0.86\nleak.idd_off_ua 1.7e-4\n"]]
    expect {[dict get $figures op.idd_ma] == 0.86 && [dict get $figures leak.idd_off_ua] == 1.7e-4} "read $figures"
}

# The fit

# A staircase as the tran bench steps its source, with output amplitudes of
# A tanh(g v / A) taken by a finer Fourier sum than the fit's own
proc tanh_staircase {amplitude slope} {
    set figures $::extracted
    set points 1000
    for {set step 0} {$step < 22} {incr step} {
        set in [expr {$step == 0 ? 0.0096 : 0.0385 * 10 ** (($step - 1) / 20.0)}]
        set sum 0.0
        for {set n 0} {$n < $points} {incr n} {
            set sine [expr {sin(2 * acos(-1) * ($n + 0.5) / $points)}]
            set sum [expr {$sum + $amplitude * tanh($slope * $in * $sine / $amplitude) * $sine}]
        }
        dict set figures tran.staircase.$step.in_v $in
        dict set figures tran.staircase.$step.out_v [expr {2 * $sum / $points}]
    }
    return $figures
}

case fit_tanh_known_answer {
    foreach {amplitude slope} {0.8 4.0 1.2 2.5} {
        set pairs [fit::up_to_1db [fit::staircase [tanh_staircase $amplitude $slope]]]
        lassign [fit::tanh_fit $pairs] found_amplitude found_slope rms
        expect {abs($found_amplitude / $amplitude - 1) < 1e-3} "A is $found_amplitude, not $amplitude"
        expect {abs($found_slope / $slope - 1) < 1e-3} "g is $found_slope, not $slope"
        expect {$rms < 0.01} "rms error $rms dB on an exact tanh"
    }
}

case fit_staircase_never_compressed {
    set figures $::extracted
    for {set step 0} {$step < 22} {incr step} {
        dict set figures tran.staircase.$step.out_v [expr {3.7 * [dict get $figures tran.staircase.$step.in_v]}]
    }
    fails {fit::parameters $figures} {"never compresses by 1 dB"}
}

case fit_missing_figure {
    foreach name {enable.rise_half_ns tran.staircase.5.out_v point.vdd_v characterize.zout_im_ohm} {
        fails {fit::parameters [dict remove $::extracted $name]} [list "no $name"]
    }
}

case fit_refuses_impossible_figures {
    fails {fit::parameters [dict replace $::extracted characterize.zin_im_ohm 650]} {"input impedance" "series with a capacitor"}
    fails {fit::parameters [dict replace $::extracted characterize.zout_re_ohm -638]} {"output admittance" "beside a capacitor"}
    fails {fit::parameters [dict replace $::extracted characterize.gain_phase_deg 160]} {"needs a lag" "outside 0 to 90"}
    fails {fit::parameters [dict replace $::extracted enable.rise_half_ns 60]} {settle_ns rise_half_ns "not both positive"}
    fails {fit::parameters [dict replace $::extracted leak.idd_off_ua 2000]} {"not ordered and positive"}
}

# The model

case model_syntax_error_fails_to_compile {
    set channel [open models/txdriver.va]
    set text [read $channel]
    close $channel
    set broken [written broken.va [string map {"real on, target;" "real on, target"} $text]]
    fails {compile $broken [file join $::folder broken.osdi]} [list "could not compile $broken" error]
    catch {compile $broken [file join $::folder broken.osdi]} message
    expect {![regexp {\x1b} $message]} "the message holds terminal colours: $message"
    expect {![file exists [file join $::folder broken.osdi]]} "a broken model left a library behind"
}

case model_compiler_writing_nothing_fails {
    fails {compile models/txdriver.va [file join $::folder nothing.osdi] true} {"wrote no"}
}

case model_is_generated_from_figures {
    set channel [open models/txdriver.va]
    set text [read $channel]
    close $channel
    set again [fit::verilog [fit::parameters $::extracted] models/txdriver_fit.txt]
    expect {$text eq $again} "models/txdriver.va differs from what models/fit.tcl writes from models/txdriver_fit.txt"
}

# The model's own figures at 1.4 GHz must be those that it was fitted to
case model_small_signal_as_fitted {
    set osdi [compile models/txdriver.va [file join $::folder txdriver.osdi]]
    set output [model_bench models/characterize.sp $osdi]
    foreach {name tolerance} {
        vout_on_v 1e-3 gain_db 0.01 gain_phase_deg 0.1
        zin_re_ohm 0.5 zin_im_ohm 0.5 zout_re_ohm 0.5 zout_im_ohm 0.5
    } {
        set model [pool::printed $output $name "the model's characterization"]
        set extraction [dict get $::extracted characterize.$name]
        expect {abs($model - $extraction) <= $tolerance} "$name is $model on the model and $extraction extracted"
    }
}

case model_against_extraction {
    set osdi [compile models/txdriver.va [file join $::folder txdriver.osdi]]
    set modelled [model_figures $osdi]
    foreach line [compare $modelled $::extracted] {
        puts "      $line"
    }
    set drop [dict get $modelled leak.vout_drop_v]
    expect {abs($drop) <= 0.1} "the disabled output sits $drop V under the supply"
}

run_cases $misses
