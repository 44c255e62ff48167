# Start-up and 1 dB compression decks for one candidate, and their figures

if {[info commands ::pool::values] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] runner pool.tcl]
}

namespace eval transient {
    variable frequency 1.4e9
    variable load 0.25p
    variable source_ohm 50
    variable gain_floor_db 7

    # start-up
    variable tone 0.01
    variable edge_periods 28
    variable final_after 1e-6
    variable final_periods 280
    variable enable_samples 32

    # compression
    variable first_amplitude 0.01
    variable last_amplitude 1.0
    variable step_db 1.0
    variable settle_periods 42
    variable fourier_periods 20
    variable compression_samples 64
}

proc transient::number {value} {
    return [format %.10g $value]
}

# Deck lines from INCLUDES: each line is kept, and a bare path is included
proc transient::include_lines {includes} {
    set lines {}
    foreach line [split $includes \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match {[.*]*} $line]} {
            lappend lines $line
        } else {
            lappend lines ".include $line"
        }
    }
    return $lines
}

proc transient::circuit {title header includes instance enable} {
    variable frequency
    variable load
    variable source_ohm
    variable tone
    return [list "* $title" $header {*}[include_lines $includes] \
        "Vdd vdd 0 {vdd}" \
        "Vsrc src 0 dc 0 sin(0 [number $tone] [number $frequency])" \
        "Rsrc src in $source_ohm" \
        $enable \
        "Cload out 0 $load" \
        $instance]
}

proc transient::enable_deck {header includes instance} {
    variable frequency
    variable gain_floor_db
    variable edge_periods
    variable final_after
    variable final_periods
    variable enable_samples

    set n $enable_samples
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $n}]
    set edge [expr {$edge_periods * $period}]
    set first_final [expr {$edge_periods + int(ceil($final_after / $period - 1e-9))}]
    set periods [expr {$first_final + $final_periods}]
    set last [expr {$periods * $n - 1}]

    # Constants of a per-period least-squares fit of offset, slope and tone,
    # with samples j = 0 .. n-1 and the slope term u = j - (n-1)/2
    set pi [expr {acos(-1)}]
    set us 0.0
    set uc 0.0
    set uu 0.0
    for {set j 0} {$j < $n} {incr j} {
        set u [expr {$j - ($n - 1) / 2.0}]
        set us [expr {$us + $u * sin(2 * $pi * $j / $n)}]
        set uc [expr {$uc + $u * cos(2 * $pi * $j / $n)}]
        set uu [expr {$uu + $u * $u}]
    }
    set slope_norm [expr {$uu - 2.0 / $n * ($us * $us + $uc * $uc)}]

    set lines [circuit "start-up: en rises at [number [expr {$edge * 1e9}]] ns with the tone present" \
        $header $includes $instance \
        "Ven en 0 pulse(0 {vdd} [number $edge] 100p 100p 10u 20u)"]

    lappend lines .control "save v(out) v(in)" \
        "tran [number $step] [number [expr {$periods * $period}]] 0 [number $step]" \
        "linearize out in" \
        "if length(out) lt [expr {$last + 1}]" \
        "  echo Error: the transient ended early" \
        "else"

    # level before the edge, over its last period
    set before [expr {($edge_periods - 1) * $n}]
    lappend lines \
        "  let vout_before_v = mean(out\[$before, [expr {$before + $n - 1}]\])"

    # final gain
    set from [expr {$first_final * $n}]
    lappend lines \
        "  let n = vector(length(out))" \
        "  let s = sin(2 * pi * n / $n)" \
        "  let c = cos(2 * pi * n / $n)" \
        "  let out_final = 2 * sqrt(mean(out\[$from, $last\] * s\[$from, $last\]) ^ 2 + mean(out\[$from, $last\] * c\[$from, $last\]) ^ 2)" \
        "  let in_final = 2 * sqrt(mean(in\[$from, $last\] * s\[$from, $last\]) ^ 2 + mean(in\[$from, $last\] * c\[$from, $last\]) ^ 2)" \
        "  let final_gain_db = db(out_final / in_final)" \
        "  print vout_before_v" \
        "  print final_gain_db"

    # The output's level moves by about a volt during start-up, and a slope
    # leaks into a period's sine term, so each period is fitted with a slope
    # as well as the tone. A window m holds samples m+1 .. m+n and is a whole
    # period when m+1 is a multiple of n.
    lappend lines \
        "  let u = n - $n * floor(n / $n) - [number [expr {($n - 1) / 2.0}]]" \
        "  let sum_s = avg(out * s) * (n + 1)" \
        "  let sum_c = avg(out * c) * (n + 1)" \
        "  let sum_u = avg(out * u) * (n + 1)" \
        "  let ps = sum_s\[$n, $last\] - sum_s\[0, [expr {$last - $n}]\]" \
        "  let pc = sum_c\[$n, $last\] - sum_c\[0, [expr {$last - $n}]\]" \
        "  let pu = sum_u\[$n, $last\] - sum_u\[0, [expr {$last - $n}]\]" \
        "  let slope = (pu - (ps * [number $us] + pc * [number $uc]) * [number [expr {2.0 / $n}]]) / [number $slope_norm]" \
        "  let b = (ps - slope * [number $us]) * [number [expr {2.0 / $n}]]" \
        "  let a = (pc - slope * [number $uc]) * [number [expr {2.0 / $n}]]" \
        "  let ratio = sqrt(a * a + b * b) / out_final" \
        "  let m = vector(length(ratio))" \
        "  let whole = floor((m + 1) / $n) - floor(m / $n)" \
        "  let ends_ns = ((m + [expr {$n + 1}]) * [number $step] - [number $edge]) * 1e9"

    # settling
    set high [number [expr {10 ** (1 / 20.0)}]]
    set low [number [expr {10 ** (-1 / 20.0)}]]
    lappend lines \
        "  let outside = (ratio gt $high) + (ratio lt $low)" \
        "  let settle_ns = vecmax(whole * outside * ends_ns)" \
        "  if final_gain_db ge $gain_floor_db" \
        "    let settle_valid = 1" \
        "    print settle_ns" \
        "  else" \
        "    let settle_valid = 0" \
        "  end" \
        "  print settle_valid" \
        end .endc .end
    return [join $lines \n]
}

proc transient::compression_deck {header includes instance} {
    variable frequency
    variable first_amplitude
    variable last_amplitude
    variable step_db
    variable settle_periods
    variable fourier_periods
    variable compression_samples

    set n $compression_samples
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $n}]
    set periods [expr {$settle_periods + $fourier_periods}]
    set from [expr {$settle_periods * $n}]
    set last [expr {$periods * $n - 1}]
    set steps [expr {int(round(20 * log10($last_amplitude / $first_amplitude) / $step_db)) + 1}]

    set lines [circuit "1 dB compression: a [number [expr {$frequency / 1e9}]] GHz tone stepped in amplitude, one transient each" \
        $header $includes $instance "Ven en 0 {vdd}"]

    # Vectors made before the first transient live in the constants plot and
    # outlast each step's plots, which are destroyed.
    lappend lines .control "save v(out) v(in)" \
        "let index = 0" \
        "let found = 0" \
        "let small_gain_db = 0" \
        "let previous_in_db = 0" \
        "let previous_compression = 0" \
        "let in_1db_v = 0" \
        "let swing_vpp = 0" \
        "let broken = 0" \
        "while (index lt $steps) and (found eq 0)"

    # one amplitude
    lappend lines \
        "  let amplitude = [number $first_amplitude] * 10 ^ (index * [number [expr {$step_db / 20.0}]])" \
        "  alter @vsrc\[sin\] = \[ 0 \$&amplitude [number $frequency] \]" \
        "  tran [number $step] [number [expr {$periods * $period}]] 0 [number $step]" \
        "  linearize out in" \
        "  if length(out) lt [expr {$last + 1}]" \
        "    echo Error: the transient ended early at amplitude \$&amplitude" \
        "    let const.broken = 1" \
        "    break" \
        "  end"

    # fundamentals over whole periods
    lappend lines \
        "  let n = vector(length(out))" \
        "  let s = sin(2 * pi * n / $n)" \
        "  let c = cos(2 * pi * n / $n)" \
        "  let out_amplitude = 2 * sqrt(mean(out\[$from, $last\] * s\[$from, $last\]) ^ 2 + mean(out\[$from, $last\] * c\[$from, $last\]) ^ 2)" \
        "  let in_amplitude = 2 * sqrt(mean(in\[$from, $last\] * s\[$from, $last\]) ^ 2 + mean(in\[$from, $last\] * c\[$from, $last\]) ^ 2)" \
        "  let in_db = db(in_amplitude)" \
        "  let gain_db = db(out_amplitude / in_amplitude)" \
        "  if index eq 0" \
        "    let const.small_gain_db = gain_db" \
        "  end" \
        "  let compression = small_gain_db - gain_db"

    # 1 dB point, between this step and the last
    lappend lines \
        "  if compression ge 1" \
        "    let fraction = (1 - previous_compression) / (compression - previous_compression)" \
        "    let const.in_1db_v = 10 ^ ((previous_in_db + fraction * (in_db - previous_in_db)) / 20)" \
        "    let const.swing_vpp = 2 * in_1db_v * 10 ^ ((small_gain_db - 1) / 20)" \
        "    let const.found = 1" \
        "  end" \
        "  let const.previous_in_db = in_db" \
        "  let const.previous_compression = compression" \
        "  destroy all" \
        "  let index = index + 1" \
        end

    # figures
    lappend lines \
        "if index gt 0" \
        "  print small_gain_db" \
        end \
        "if found eq 1" \
        "  print swing_vpp" \
        "  print in_1db_v" \
        "end" \
        "if broken eq 0" \
        "  let swing_valid = found" \
        "  print swing_valid" \
        end \
        .endc .end
    return [join $lines \n]
}

# Figures

proc transient::values {log} {
    return [pool::values $log]
}

# The figures of a log, failing on an error line or a missing figure
proc transient::figures {log names} {
    if {[pool::failed $log]} {
        error "the run reported an error"
    }
    set values [values $log]
    set figures {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the run printed no $name"
        }
        dict set figures $name [dict get $values $name]
    }
    return $figures
}

# vout_before_v, final_gain_db, settle_valid, and settle_ns when it is valid
proc transient::enable_figures {log} {
    set figures [figures $log {vout_before_v final_gain_db settle_valid}]
    set printed [dict exists [values $log] settle_ns]
    if {[dict get $figures settle_valid]} {
        if {!$printed} {
            error "the run printed no settle_ns"
        }
        dict set figures settle_ns [dict get [values $log] settle_ns]
    } elseif {$printed} {
        error "the run printed settle_ns with settle_valid = 0"
    }
    return $figures
}

# small_gain_db, swing_valid, and swing_vpp and in_1db_v when they are valid
proc transient::compression_figures {log} {
    set figures [figures $log {small_gain_db swing_valid}]
    set values [values $log]
    if {[dict get $figures swing_valid]} {
        return [dict merge $figures [figures $log {swing_vpp in_1db_v}]]
    }
    if {[dict exists $values swing_vpp]} {
        error "the run printed swing_vpp with swing_valid = 0"
    }
    return $figures
}
