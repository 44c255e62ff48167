# Tests of the Monte Carlo report, on fake sample folders

source [file join [file dirname [info script]] harness.tcl]
source driver/mc_report.tcl

set folder [file join $root build tests mc_report]
file delete -force $folder
file mkdir $folder

# command.log as the mc bench leaves it, with the header lines before the figures
proc log {seed gain idd} {
    return "* tt vdd=1.62 sample $seed\n.option seed=$seed klu\n.temp 27\ngain_db = $gain\nidd_ma = $idd\n"
}

# A fake spec/mc folder of NAME with one sample folder and log for each pair
proc runs {name logs} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    foreach {sample text} $logs {
        file mkdir [file join $path $sample]
        pool::write [file join $path $sample command.log] $text
    }
    return $path
}

# Five samples whose figures are worked out by hand below
proc five {} {
    set logs {}
    foreach seed {1 2 3 4 5} gain {10.2 10.4 10.9 9.8 10.7} idd {0.80 0.82 0.78 0.81 0.79} {
        lappend logs tt_vdd_1.62_sample_$seed [log $seed $gain $idd]
    }
    return $logs
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

proc sample {seed gain} {
    return [dict create seed $seed folder tt_vdd_1.62_sample_$seed gain_db $gain idd_ma 0.8]
}

# Statistics

# Gains 10.2 10.4 10.9 9.8 10.7: mean 10.4, squares of the deviations sum to
# 0.74, so the sample sigma is sqrt(0.74 / 4) (the population's would be
# sqrt(0.74 / 5) = 0.385). Currents: mean 0.80, sum of squares 0.001.
case known_mean_and_sigma {
    set summary [mc::summary [mc::samples [runs known [five]]]]
    expect {[dict get $summary count] == 5} "count [dict get $summary count], not 5"
    set gain [dict get $summary gain]
    expect {[near [dict get $gain mean] 10.4]} "gain mean [dict get $gain mean], not 10.4"
    expect {[near [dict get $gain sigma] [expr {sqrt(0.185)}]]} "gain sigma [dict get $gain sigma], not 0.43012"
    expect {[near [dict get $gain low] [expr {10.4 - 3 * sqrt(0.185)}]]} "gain low [dict get $gain low], not 9.10964"
    set idd [dict get $summary idd]
    expect {[near [dict get $idd mean] 0.80]} "current mean [dict get $idd mean], not 0.80"
    expect {[near [dict get $idd sigma] [expr {sqrt(0.00025)}]]} "current sigma [dict get $idd sigma], not 0.015811"
}

case worst_least_first {
    set worst [mc::worst [list [sample 9 9.1] [sample 2 9.5] [sample 4 9.9]]]
    expect {[dict get $worst seed] == 9 && [dict get $worst gain_db] == 9.1} "picked $worst"
}

case worst_least_last {
    set worst [mc::worst [list [sample 4 9.9] [sample 2 9.5] [sample 9 9.1]]]
    expect {[dict get $worst seed] == 9 && [dict get $worst gain_db] == 9.1} "picked $worst"
}

case worst_tie_takes_lowest_seed_in_both_orders {
    foreach samples [list [list [sample 8 9.1] [sample 3 9.1] [sample 5 9.6]] \
                          [list [sample 5 9.6] [sample 3 9.1] [sample 8 9.1]]] {
        set worst [mc::worst $samples]
        expect {[dict get $worst seed] == 3} "picked seed [dict get $worst seed], not 3"
    }
}

# The least gain at the greatest seed, read from the folders
case worst_seed_in_report_and_printout {
    set logs [five]
    lappend logs tt_vdd_1.62_sample_17 [log 17 9.65 0.80]
    set path [runs worst $logs]
    set summary [mc::write_outputs $path [file join $::folder worst_out]]
    expect {[dict get $summary worst_seed] == 17} "worst seed [dict get $summary worst_seed], not 17"
    set report [pool::read_file [file join $::folder worst_out report.md]]
    expect {[string first "| least gain | 9.650 dB (seed 17, tt_vdd_1.62_sample_17) |" $report] >= 0} "report: $report"
    set printed [mc::printout $summary]
    expect {[printed $printed worst_seed] == 17} "printout: $printed"
    expect {[near [printed $printed gain_worst_db] 9.65]} "printout: $printed"
}

# Histogram

# Nine values from 9 to 10 give three bins of 1/3 dB; 9.5 lies on no edge
case histogram_bins {
    set rows [mc::histogram {9.0 9.1 9.2 9.3 9.5 9.6 9.9 10.0 9.34}]
    expect {[llength $rows] == 3} "[llength $rows] bins, not 3"
    expect {[lmap row $rows {lindex $row 2}] eq {4 3 2}} "counts [lmap row $rows {lindex $row 2}], not 4 3 2"
    expect {[near [lindex $rows 0 0] 9.0] && [near [lindex $rows end 1] 10.0]} "bins span [lindex $rows 0 0] to [lindex $rows end 1]"
    expect {[near [lindex $rows 1 0] [expr {9 + 1 / 3.0}]]} "second bin starts at [lindex $rows 1 0]"
}

case histogram_equal_values {
    set rows [mc::histogram {9.5 9.5 9.5}]
    expect {[llength $rows] == 1 && [lindex $rows 0 2] == 3} "bins $rows"
    expect {[near [lindex $rows 0 0] 9.45] && [near [lindex $rows 0 1] 9.55]} "bin $rows"
}

case histogram_data_file {
    set out [file join $::folder data_out]
    mc::write_outputs [runs data [five]] $out
    set expected "# low_db high_db samples\n9.8000 10.1667 1\n10.1667 10.5333 2\n10.5333 10.9000 2\n"
    set text [pool::read_file [file join $out histogram.dat]]
    expect {$text eq $expected} "histogram.dat is: $text"
    set script [pool::read_file [file join $out histogram.gp]]
    foreach line {{set output "histogram.png"} {plot "histogram.dat" using (($1 + $2) / 2):3:($2 - $1) with boxes notitle}} {
        expect {[string first $line $script] >= 0} "histogram.gp lacks '$line'"
    }
}

# Refusals

case missing_folder {
    fails {mc::samples [file join $::folder nowhere]} {"no folder" nowhere}
}

case no_samples {
    fails {mc::samples [runs empty {}]} {"holds no samples"}
}

case one_sample {
    fails {mc::summary [mc::samples [runs one [list tt_vdd_1.62_sample_1 [log 1 9.5 0.8]]]]} {"no sigma"}
}

case two_samples {
    set logs [list tt_vdd_1.62_sample_1 [log 1 9 0.8] tt_vdd_1.62_sample_2 [log 2 10 0.8]]
    set gain [dict get [mc::summary [mc::samples [runs two $logs]]] gain]
    expect {[near [dict get $gain mean] 9.5] && [near [dict get $gain sigma] [expr {sqrt(0.5)}]]} "gain $gain"
}

case missing_log {
    set path [runs nolog [five]]
    file delete [file join $path tt_vdd_1.62_sample_3 command.log]
    fails {mc::samples $path} {"no file" tt_vdd_1.62_sample_3 command.log}
}

case missing_figure {
    set logs [five]
    lappend logs tt_vdd_1.62_sample_6 "* tt vdd=1.62 sample 6\ngain_db = 10.1\n"
    fails {mc::samples [runs nofigure $logs]} {tt_vdd_1.62_sample_6 "prints no idd_ma"}
}

case garbled_figure {
    set logs [five]
    lappend logs tt_vdd_1.62_sample_6 [log 6 10.1x 0.8]
    fails {mc::samples [runs garbled $logs]} {tt_vdd_1.62_sample_6 gain_db "not a number" 10.1x}
}

case nan_figure {
    set logs [five]
    lappend logs tt_vdd_1.62_sample_6 [log 6 nan 0.8]
    fails {mc::samples [runs nan $logs]} {tt_vdd_1.62_sample_6 gain_db "not a number"}
}

case figure_twice {
    set logs [five]
    lappend logs tt_vdd_1.62_sample_6 "[log 6 10.1 0.8]gain_db = 10.2\n"
    fails {mc::samples [runs twice $logs]} {tt_vdd_1.62_sample_6 "prints gain_db 2 times"}
}

case seed_twice {
    set logs [five]
    lappend logs tt_vdd_1.62_sample_003 [log 3 10.1 0.8]
    fails {mc::samples [runs seed $logs]} {"seed 3 is given twice" tt_vdd_1.62_sample_003 tt_vdd_1.62_sample_3}
}

case two_points {
    set logs [five]
    lappend logs tt_vdd_1.8_sample_6 [log 6 10.1 0.8]
    fails {mc::samples [runs points $logs]} {"two points" tt_vdd_1.62 tt_vdd_1.8}
}

case stray_entry {
    set path [runs stray [five]]
    pool::write [file join $path notes.txt] "left here\n"
    fails {mc::samples $path} {notes.txt "not a sample folder"}
}

# The tool run whole, without its tools

case no_gnuplot {
    set path [runs tools [five]]
    set out [file join $::folder tools_out]
    set bare [file join $::folder bare_path]
    file mkdir $bare
    lassign [command env PATH=$bare [info nameofexecutable] driver/mc_report.tcl $path $out] code output
    expect {$code == 1} "exit code $code, not 1: $output"
    expect {[string first "FAIL mc_report: gnuplot is not on PATH" $output] >= 0} "output: $output"
    expect {![file exists $out]} "$out was written"
}

case no_tcllib {
    set script "set auto_path \[list \$tcl_library\]\nset argv0 driver/mc_report.tcl\nset argv {a b}\nsource driver/mc_report.tcl\n"
    set status [catch {exec [info nameofexecutable] << $script 2>@1} output]
    expect {$status == 1} "no failure without tcllib: $output"
    expect {[string first "FAIL mc_report: tcllib's math::statistics is missing" $output] >= 0} "output: $output"
}

run_cases
