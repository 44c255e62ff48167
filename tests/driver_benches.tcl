# Tests of the driver's benches on linear stand-ins with known answers

source [file join [file dirname [info script]] harness.tcl]

set misses {}

# A stand-in driver: input resistance rin, a gain of ten behind a first-order
# high pass at f1 and a low pass of rout into the bench's 0.25 pF load
proc stand_in {rin f1 rout} {
    set rhp [expr {1 / (2 * acos(-1) * $f1 * 1e-12)}]
    return [join [list \
        ".subckt txdriver in out en vdd vss" \
        "Rin in vss $rin" \
        "Egain a vss in vss 10" \
        "Chp a b 1p" \
        "Rhp b vss $rhp" \
        "Ebuffer c vss b vss 1" \
        "Rout c out $rout" \
        ".ends txdriver"] \n]
}

# The stand-in's gain in dB, by hand
proc gain_by_hand {frequency f1 f2} {
    set high [expr {$frequency / $f1}]
    set low [expr {$frequency / $f2}]
    return [expr {20 * log10(10 * $high / hypot(1, $high) / hypot(1, $low))}]
}

# The two frequencies 3 dB under the stand-in's peak, by bisection on a log scale
proc band_by_hand {f1 f2} {
    set peak_at [expr {sqrt($f1 * $f2)}]
    set corner [expr {[gain_by_hand $peak_at $f1 $f2] - 3}]
    set edges {}
    foreach {from to} [list 1e3 $peak_at $peak_at 1e12] {
        set rising [expr {[gain_by_hand $from $f1 $f2] < $corner}]
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {sqrt($from * $to)}]
            if {([gain_by_hand $middle $f1 $f2] < $corner) == $rising} {
                set from $middle
            } else {
                set to $middle
            }
        }
        lappend edges [expr {sqrt($from * $to)}]
    }
    return $edges
}

proc ac_on {rin f1 rout} {
    return [bench_on benches/ac.sp [stand_in $rin $f1 $rout] ".param vdd=1.8"]
}

set load 0.25e-12

case ac_gain_and_match_by_hand {
    set rout 159.155
    set f2 [expr {1 / (2 * acos(-1) * $rout * $::load)}]
    set output [ac_on 100 100e6 $rout]
    set gain [printed $output gain_db]
    set hand [gain_by_hand 1.4e9 100e6 $f2]
    expect {abs($gain - $hand) < 0.01} "gain_db $gain, by hand $hand"

    # With 100 ohm at the input the reflection coefficient is one third
    set s11 [printed $output s11_db]
    set hand [expr {20 * log10(1.0 / 3)}]
    expect {abs($s11 - $hand) < 0.01} "s11_db $s11, by hand $hand"
}

case ac_bandwidth_by_hand {
    set rout 159.155
    set f2 [expr {1 / (2 * acos(-1) * $rout * $::load)}]
    set output [ac_on 100 100e6 $rout]
    lassign [band_by_hand 100e6 $f2] low high
    set width [printed $output bw_3db_mhz]
    set hand [expr {($high - $low) / 1e6}]
    expect {abs($width - $hand) < 0.005 * $hand} "bw_3db_mhz $width, by hand $hand"
    set edge [printed $output f_low_hz]
    expect {abs($edge - $low) < 0.005 * $low} "f_low_hz $edge, by hand $low"
    set edge [printed $output f_high_hz]
    expect {abs($edge - $high) < 0.005 * $high} "f_high_hz $edge, by hand $high"
}

# Falling through the band the least gain is at 1.4 GHz, rising at 1.395 GHz
case ac_band_minimum_falling {
    set output [ac_on 100 100e6 159.155]
    set gain [printed $output gain_db]
    set least [printed $output gain_band_min_db]
    expect {$least == $gain} "least $least dB is not the 1.4 GHz gain $gain dB"
}

case ac_band_minimum_rising {
    set output [ac_on 100 20e9 10]
    set f2 [expr {1 / (2 * acos(-1) * 10 * $::load)}]
    set gain [printed $output gain_db]
    set least [printed $output gain_band_min_db]
    set hand [gain_by_hand 1.395e9 20e9 $f2]
    expect {$least < $gain} "least $least dB is not under the 1.4 GHz gain $gain dB"
    expect {abs($least - $hand) < 0.01} "least $least dB, by hand at 1.395 GHz $hand dB"
}

# A band that runs off the sweep's low end gives no width, and the gain is
# still printed with no error line (bench_on refuses one)
case ac_band_off_the_sweep {
    set output [ac_on 100 10e3 159.155]
    printed $output gain_db
    expect {![regexp -line {^\s*bw_3db_mhz\s*=} $output]} "a width was printed: $output"
}

run_cases $misses
