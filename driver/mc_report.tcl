# Statistics and gain histogram of the driver's Monte Carlo samples
#
#   tclsh driver/mc_report.tcl FOLDER OUT
#
# FOLDER is the spec/mc folder of `signoff sim signoff/txdriver.toml mc`, which
# holds one run folder POINT_sample_SEED for each sample.

if {[catch {package require math::statistics}]} {
    puts stderr "FAIL mc_report: tcllib's math::statistics is missing (Debian package tcllib)"
    exit 1
}

source [file join [file dirname [file dirname [file normalize [info script]]]] runner pool.tcl]

namespace eval mc {
    variable figures {gain_db idd_ma}
}

# Reading the samples

# Every sample under FOLDER as a dict of seed, folder and figures, by seed
proc mc::samples {folder} {
    variable figures
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set entries [lsort [glob -nocomplain -directory $folder *]]
    if {[llength $entries] == 0} {
        error "$folder holds no samples"
    }

    set point ""
    set seen {}
    set samples {}
    foreach entry $entries {
        set name [file tail $entry]
        if {![file isdirectory $entry] || ![regexp {^(.+)_sample_([0-9]+)$} $name -> here digits]} {
            error "$entry is not a sample folder POINT_sample_SEED"
        }
        if {$point eq ""} {
            set point $here
        } elseif {$here ne $point} {
            error "$folder holds samples of two points, $point and $here"
        }
        scan $digits %d seed
        if {[dict exists $seen $seed]} {
            error "seed $seed is given twice, by [dict get $seen $seed] and $name"
        }
        dict set seen $seed $name

        set log [pool::read_file [file join $entry command.log]]
        set sample [dict create seed $seed folder $name]
        foreach figure $figures {
            dict set sample $figure [pool::printed $log $figure "$name/command.log"]
        }
        lappend samples $sample
    }
    return [by_seed $samples]
}

proc mc::by_seed {samples} {
    return [lsort -command {apply {{a b} {
        expr {[dict get $a seed] - [dict get $b seed]}
    }}} $samples]
}

# Statistics

proc mc::statistics {values} {
    if {[llength $values] < 2} {
        error "[llength $values] sample gives no sigma, at least 2 are needed"
    }
    set mean [math::statistics::mean $values]
    set sigma [math::statistics::stdev $values]
    return [dict create mean $mean sigma $sigma low [expr {$mean - 3 * $sigma}]]
}

# The sample of least gain. Of equal gains the lowest seed is taken, so that
# the pick does not depend on the order of the list.
proc mc::worst {samples} {
    if {[llength $samples] == 0} {
        error "no samples to pick the worst from"
    }
    set worst {}
    foreach sample [by_seed $samples] {
        if {$worst eq {} || [dict get $sample gain_db] < [dict get $worst gain_db]} {
            set worst $sample
        }
    }
    return $worst
}

proc mc::summary {samples} {
    set seeds {}
    set gains {}
    set currents {}
    foreach sample $samples {
        lappend seeds [dict get $sample seed]
        lappend gains [dict get $sample gain_db]
        lappend currents [dict get $sample idd_ma]
    }
    set worst [worst $samples]
    return [dict create count [llength $samples] \
        first_seed [tcl::mathfunc::min {*}$seeds] last_seed [tcl::mathfunc::max {*}$seeds] \
        gain [statistics $gains] idd [statistics $currents] \
        worst_gain [dict get $worst gain_db] worst_seed [dict get $worst seed] \
        worst_folder [dict get $worst folder]]
}

# Histogram

# Bins of equal width from the least to the greatest value, about the square
# root of the count of them, as rows of low, high and count
proc mc::histogram {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values for a histogram"
    }
    set least [math::statistics::min $values]
    set greatest [math::statistics::max $values]
    set bins [expr {int(ceil(sqrt($count)))}]

    # Equal values get one bin 0.1 wide, because a bin of no width cannot be drawn
    if {$greatest == $least} {
        set bins 1
        set least [expr {$least - 0.05}]
        set greatest [expr {$greatest + 0.05}]
    }
    set width [expr {($greatest - $least) / $bins}]

    # The last limit is the greatest value itself, so that rounding cannot
    # leave it above the last bin
    set limits {}
    for {set bin 1} {$bin < $bins} {incr bin} {
        lappend limits [expr {$least + $bin * $width}]
    }
    lappend limits $greatest
    set counts [math::statistics::histogram $limits $values]
    if {[lindex $counts end] != 0 || [tcl::mathop::+ {*}$counts] != $count} {
        error "the histogram holds [tcl::mathop::+ {*}$counts] of $count values"
    }

    set rows {}
    set low $least
    foreach high $limits number [lrange $counts 0 end-1] {
        lappend rows [list $low $high $number]
        set low $high
    }
    return $rows
}

# Outputs

proc mc::histogram_text {rows} {
    set lines [list "# low_db high_db samples"]
    foreach row $rows {
        lassign $row low high number
        lappend lines [format "%.4f %.4f %d" $low $high $number]
    }
    return [join $lines \n]\n
}

# The gnuplot script, run in OUT, with the mean minus three sigma marked
proc mc::plot_text {summary rows point} {
    set low [dict get $summary gain low]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 1]
    set margin [expr {$last - [lindex $rows end 0]}]
    set left [expr {min($low, $first) - $margin}]
    set right [expr {$last + $margin}]
    set top [expr {int(ceil(1.1 * [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]))}]
    return [string map [list @COUNT@ [dict get $summary count] @POINT@ $point @TOP@ $top \
        @LOW@ [format %.4f $low] @LEFT@ [format %.4f $left] @RIGHT@ [format %.4f $right]] {set terminal pngcairo size 800,500 noenhanced
set output "histogram.png"
set title "Gain at 1.4 GHz over @COUNT@ Monte Carlo samples (@POINT@)"
set xlabel "gain (dB)"
set ylabel "samples"
set xrange [@LEFT@:@RIGHT@]
set yrange [0:@TOP@]
set style fill solid 0.5 border -1
set arrow from first @LOW@, graph 0 to first @LOW@, graph 1 nohead dashtype 2
set label "mean - 3 sigma" at first @LOW@, graph 0.95 left offset 0.5, 0
plot "histogram.dat" using (($1 + $2) / 2):3:($2 - $1) with boxes notitle
}]
}

proc mc::report_text {summary folder point} {
    set gain [dict get $summary gain]
    set idd [dict get $summary idd]
    set lines [list "# Monte Carlo of the driver" "" \
        [format "%d samples of %s (seeds %d to %d) from %s." [dict get $summary count] $point \
            [dict get $summary first_seed] [dict get $summary last_seed] $folder] "" \
        "| figure | value |" "|---|---|" \
        [format "| samples | %d |" [dict get $summary count]] \
        [format "| gain mean | %.3f dB |" [dict get $gain mean]] \
        [format "| gain sigma | %.3f dB |" [dict get $gain sigma]] \
        [format "| gain mean minus three sigma | %.3f dB |" [dict get $gain low]] \
        [format "| least gain | %.3f dB (seed %d, %s) |" [dict get $summary worst_gain] \
            [dict get $summary worst_seed] [dict get $summary worst_folder]] \
        [format "| supply current mean | %.4f mA |" [dict get $idd mean]] \
        [format "| supply current sigma | %.4f mA |" [dict get $idd sigma]] \
        "" "Sigma is the sample standard deviation (n - 1). The gain histogram is histogram.png."]
    return [join $lines \n]\n
}

proc mc::printout {summary} {
    set gain [dict get $summary gain]
    set idd [dict get $summary idd]
    return [join [list \
        "samples = [dict get $summary count]" \
        [format "gain_mean_db = %.4f" [dict get $gain mean]] \
        [format "gain_sigma_db = %.4f" [dict get $gain sigma]] \
        [format "gain_low_db = %.4f" [dict get $gain low]] \
        [format "gain_worst_db = %.4f" [dict get $summary worst_gain]] \
        "worst_seed = [dict get $summary worst_seed]" \
        [format "idd_mean_ma = %.4f" [dict get $idd mean]] \
        [format "idd_sigma_ma = %.4f" [dict get $idd sigma]]] \n]
}

# report.md, histogram.dat and histogram.gp in OUT; returns the summary
proc mc::write_outputs {folder out} {
    set samples [samples $folder]
    set summary [summary $samples]
    regexp {^(.+)_sample_[0-9]+$} [dict get [lindex $samples 0] folder] -> point
    set rows [histogram [lmap sample $samples {dict get $sample gain_db}]]

    file mkdir $out
    foreach name {report.md histogram.dat histogram.gp histogram.png} {
        file delete [file join $out $name]
    }
    pool::write [file join $out histogram.dat] [histogram_text $rows]
    pool::write [file join $out histogram.gp] [plot_text $summary $rows $point]
    pool::write [file join $out report.md] [report_text $summary $folder $point]
    return $summary
}

proc mc::draw {out} {
    set here [pwd]
    cd $out
    set status [catch {exec gnuplot histogram.gp 2>@1} message]
    cd $here
    if {$status} {
        error "gnuplot failed on [file join $out histogram.gp]: $message"
    }
    if {![file isfile [file join $out histogram.png]]} {
        error "gnuplot drew no [file join $out histogram.png]"
    }
}

proc mc::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh driver/mc_report.tcl FOLDER OUT"
    }
    lassign $arguments folder out
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, and it draws the histogram (Debian package gnuplot-nox)"
    }
    set summary [write_outputs $folder $out]
    draw $out
    puts [printout $summary]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mc::main $argv} message]} {
        puts stderr "FAIL mc_report: $message"
        exit 1
    }
}
