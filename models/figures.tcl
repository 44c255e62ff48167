# Runs the driver's benches and models/characterize.sp on the extracted netlist
# at one point and writes the figures that models/fit.tcl fits the model to.
# Usage: tclsh models/figures.tcl ?NETLIST? ?OUTPUT?

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source runner/pool.tcl
source sizing/corners.tcl

set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/crossings/txdriver_rc.spice"}]
set output [expr {$argc > 1 ? [lindex $argv 1] : "models/txdriver_fit.txt"}]
set folder build/models/figures
set corner {process tt res typical cap typical}
set temp 27
set vdd 1.8

if {![file isfile $netlist]} {
    puts stderr "no netlist $netlist (make crossings writes it)"
    exit 1
}

# A bench deck with the kit at the point and the netlist's cells, as the
# tests' bench_at writes it
proc job {name deck {edits {}}} {
    global corner temp vdd netlist folder
    set text [pool::edited [pool::deck $deck] $edits]
    set end [string last "\n.end" $text]
    if {$end < 0} {
        error "$deck has no .end line"
    }
    set header [corners::kit_header $corner $temp $vdd]
    set text "[string range $text 0 $end]$header.include [file normalize $netlist]\n.end\n"
    return [list $name [file join $folder $name] $text]
}

# Start-up: the bench also prints when the gain last lay under half its final
# value, which places the model's delay
set half {
      print settle_ns
      let under = period_gain lt (final_gain / 2)
      let rise_half_ns = vecmax(under * period_end_ns)
      print rise_half_ns
}

# Jobs, the two transients first
set jobs [list \
    [job tran benches/tran.sp] \
    [job enable benches/enable.sp [list "      print settle_ns\n" [string trimleft $half \n]]] \
    [job characterize models/characterize.sp]]
foreach bench {ac op leak} {
    lappend jobs [job $bench benches/$bench.sp]
}

set started [clock milliseconds]
set results [pool::require [pool::run $jobs 2 1]]
puts "runs took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Figures
set names {
    op {idd_ma}
    ac {gain_db gain_band_min_db s11_db}
    characterize {vout_on_v gain_db gain_phase_deg zin_re_ohm zin_im_ohm zout_re_ohm zout_im_ohm}
    tran {small_gain_db in_1db_v swing_vpp}
    leak {idd_off_ua vout_drop_v}
    enable {vout_before_v final_gain_db ac_gain_db gap_db settle_ns rise_half_ns}
}
set lines [list "point.temp_c $temp" "point.vdd_v $vdd"]
dict for {bench list} $names {
    set log [dict get $results $bench log]
    foreach name $list {
        lappend lines "$bench.$name [pool::printed $log $name "$bench run"]"
    }
}

# The staircase of the compression run, one input and one output amplitude a step
set log [dict get $results tran log]
set steps [regexp -all -inline -line {^staircase\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log]
if {[llength $steps] != 4 * 22} {
    error "the tran run prints [expr {[llength $steps] / 4}] staircase lines, not 22"
}
foreach {line step in out} $steps {
    set step [expr {int([pool::number $step "staircase step"])}]
    lappend lines "tran.staircase.$step.in_v [pool::number $in "staircase input"]"
    lappend lines "tran.staircase.$step.out_v [pool::number $out "staircase output"]"
}

set channel [open $output w]
puts $channel "# Extracted driver figures for the model fit, written by models/figures.tcl"
puts $channel "# netlist $netlist at tt, $temp C, $vdd V"
puts $channel [join $lines \n]
close $channel
puts "wrote $output"
