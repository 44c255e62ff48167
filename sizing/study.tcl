# The driver's sizing study: the thesis's gain and power sweep on our devices,
# the candidate bias topologies over every locked corner, and the pick.
#
#   tclsh sizing/study.tcl ?--short? FOLDER

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root runner pool.tcl]
foreach part {corners table transient picker} {
    source [file join $here $part.tcl]
}

namespace eval study {
    variable library [file join $::here candidates.spice]
    variable limits [file join $::root signoff txdriver.limits.toml]
    variable temps {-40 27 85}
    variable supplies {1.62 1.8 1.98}
}

# Candidates

proc study::candidate {topology values} {
    set name $topology
    foreach {key value} $values {
        append name _$key$value
    }
    return [dict create name $name topology $topology values $values]
}

# Every gain stage has its series switch at twice the nfet's width, the
# feedback and bias resistors and coupling capacitors of the start-up study,
# and a mirror ratio of ten.
proc study::grid {short} {
    set list {}
    if {$short} {
        foreach wn {20 40} {
            lappend list [candidate psplit [list wn $wn wp [expr {2 * $wn}] rref 10k]]
        }
        return $list
    }
    foreach wn {40 60 80 100 120} {
        lappend list [candidate thesis [list wn $wn wp [expr {2 * $wn}]]]
    }
    foreach topology {psplit nsplit} {
        foreach wn {20 30 40 60} {
            foreach wp {40 60 80 120} {
                foreach rref {5k 7.5k 10k 15k 20k} {
                    lappend list [candidate $topology [list wn $wn wp $wp rref $rref]]
                }
            }
        }
    }
    return $list
}

# The instance line of a candidate between nodes in, out, vdd and en
proc study::instance {name candidate {in in} {out out} {vdd vdd} {en en} {changes {}}} {
    set values [dict merge [dict get $candidate values] $changes]
    set wn [dict get $values wn]
    set wp [dict get $values wp]
    set parameters [list wn=$wn wp=$wp]
    if {![dict exists $changes wsw]} {
        dict set values wsw [expr {2 * [dict get $candidate values wn]}]
    }
    lappend parameters wsw=[dict get $values wsw]
    switch -- [dict get $candidate topology] {
        thesis {
            set subckt drv_thesis
        }
        psplit {
            set subckt drv_psplit
            lappend parameters wr=[expr {$wp / 10.0}] rref=[dict get $values rref]
        }
        nsplit {
            set subckt drv_nsplit
            lappend parameters wr=[expr {$wn / 10.0}] rref=[dict get $values rref]
        }
    }
    return "X$name $in $out $vdd $en 0 $subckt [join $parameters]"
}

# Small-signal decks: every candidate of the list side by side with its own
# supply, 50 ohm source and 0.25 pF load, operating point and gain at 1.4 GHz

proc study::ac_deck {header entries} {
    variable library
    set lines [list "* sizing study, small signal" $header ".include $library"]
    set control [list .control op]
    set gains {}
    set index 0
    foreach entry $entries {
        lassign $entry candidate changes
        set k c$index
        lappend lines \
            "Vdd$k vdd$k 0 {vdd}" \
            "Vs$k s$k 0 dc 0 ac 1" \
            "Rs$k s$k in$k 50" \
            [instance $k $candidate in$k out$k vdd$k vdd$k $changes] \
            "Cl$k out$k 0 0.25p"
        lappend control "let idd_$k = -i(vdd$k) * 1e3" "let vout_$k = v(out$k)" "print idd_$k vout_$k"
        lappend gains "let gain_$k = db(v(out$k) / v(in$k))" "print gain_$k"
        incr index
    }
    lappend control "ac lin 1 1.4g 1.4g" {*}$gains .endc
    return [join [concat $lines $control [list .end]] \n]
}

proc study::ac_rows {values entries point} {
    set rows {}
    set index 0
    foreach entry $entries {
        lassign $entry candidate changes label
        set row [dict merge $point [dict create candidate [dict get $candidate name] \
                     topology [dict get $candidate topology] variant $label]]
        foreach {key value} [dict merge [dict get $candidate values] $changes] {
            dict set row $key $value
        }
        foreach figure {gain idd vout} {
            set name ${figure}_c$index
            if {![dict exists $values $name]} {
                error "no $name for [dict get $candidate name] at [dict values $point]"
            }
            dict set row $figure [dict get $values $name]
        }
        lappend rows $row
        incr index
    }
    return $rows
}

# Every locked corner at every temperature and supply of the gain row
proc study::points {short} {
    variable limits
    variable temps
    variable supplies
    set points {}
    foreach corner [corners::read $limits] {
        if {$short && [dict get $corner name] ne "tt"} {
            continue
        }
        foreach temp [expr {$short ? 27 : $temps}] {
            foreach vdd [expr {$short ? 1.8 : $supplies}] {
                lappend points [list $corner $temp $vdd]
            }
        }
    }
    return $points
}

proc study::corner_named {name} {
    variable limits
    foreach corner [corners::read $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$limits has no corner named $name"
}

proc study::point_name {corner temp vdd} {
    return "[dict get $corner name]_[string map {- m} $temp]C_${vdd}V"
}

proc study::run_ac {folder stage entries points} {
    set jobs {}
    foreach point $points {
        lassign $point corner temp vdd
        set name [point_name $corner $temp $vdd]
        set header [corners::header $corner $temp $vdd]
        lappend jobs [list $name [file join $folder $stage $name] [ac_deck $header $entries]]
    }
    set results [pool::run $jobs [pool::cores] 1]
    pool::require $results
    set rows {}
    foreach point $points {
        lassign $point corner temp vdd
        set name [point_name $corner $temp $vdd]
        set values [pool::values [dict get $results $name log]]
        set where [dict create corner [dict get $corner name] temp $temp vdd $vdd]
        lappend rows {*}[ac_rows $values $entries $where]
    }
    return $rows
}

# The thesis's Fig. 4.11 on our devices: gain and supply power of the
# self-biased inverter against the nfet width at (W/L)p/(W/L)n = 2/1, and the
# output's bias against the ratio at tt

proc study::reproduction {folder short} {
    variable library
    set widths [expr {$short ? {20 40} : {10 20 30 40 50 60 80 100 120}}]
    set ratios [expr {$short ? {2} : {1 1.5 2 2.5 3 3.5 4 5}}]
    set tt [corner_named tt]
    set ss [corner_named ss]
    set jobs {}
    foreach {label corner temp vdd} [list tt $tt 27 1.8 ss $ss -40 1.62] {
        set lines [list "* thesis inverter against width and ratio" [corners::header $corner $temp $vdd] ".include $library"]
        set control {.control op}
        set gains {}
        set cases {}
        foreach wn $widths {
            lappend cases [list width $wn [expr {2 * $wn}]]
        }
        foreach ratio $ratios {
            lappend cases [list ratio 40 [expr {round(40 * $ratio / 4.0) * 4}]]
        }
        set index 0
        foreach case $cases {
            lassign $case kind wn wp
            set k c$index
            lappend lines "Vdd$k vdd$k 0 {vdd}" "Vs$k s$k 0 dc 0 ac 1" "Rs$k s$k in$k 50" \
                "X$k in$k out$k vdd$k 0 0 amp_thesis wn=$wn wp=$wp" "Cl$k out$k 0 0.25p"
            lappend control "let idd_$k = -i(vdd$k) * 1e3" "let vout_$k = v(out$k)" "print idd_$k vout_$k"
            lappend gains "let gain_$k = db(v(out$k) / v(in$k))" "print gain_$k"
            incr index
        }
        lappend control "ac lin 1 1.4g 1.4g" {*}$gains .endc
        lappend jobs [list $label [file join $folder reproduction $label] [join [concat $lines $control .end] \n]]
        set meta($label) [list $corner $temp $vdd $cases]
    }
    set results [pool::run $jobs [pool::cores] 1]
    pool::require $results
    set rows {}
    foreach label {tt ss} {
        lassign $meta($label) corner temp vdd cases
        set values [pool::values [dict get $results $label log]]
        set index 0
        foreach case $cases {
            lassign $case kind wn wp
            set row [dict create sweep $kind corner [dict get $corner name] temp $temp vdd $vdd wn $wn wp $wp]
            foreach figure {gain idd vout} {
                dict set row $figure [dict get $values ${figure}_c$index]
            }
            dict set row power_mw [format %.4g [expr {[dict get $row idd] * $vdd}]]
            lappend rows $row
            incr index
        }
    }
    return $rows
}

# The ratio whose inverter sits at vdd/2, by interpolation of the ratio sweep
proc study::half_supply_ratio {rows} {
    set points {}
    foreach row $rows {
        if {[dict get $row sweep] eq "ratio" && [dict get $row corner] eq "tt"} {
            lappend points [list [expr {double([dict get $row wp]) / [dict get $row wn]}] [dict get $row vout]]
        }
    }
    set points [lsort -real -index 0 $points]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ra va
        lassign $b rb vb
        if {($va - 0.9) * ($vb - 0.9) <= 0 && $va != $vb} {
            return [expr {$ra + (0.9 - $va) * ($rb - $ra) / ($vb - $va)}]
        }
    }
    error "no ratio of the sweep puts the output at 0.9 V"
}

# Finalists: start-up and compression, off current, and the planted faults

proc study::transient_jobs {folder label candidate changes} {
    variable library
    set jobs {}
    foreach name {ss ss_rc_high} {
        set corner [corner_named $name]
        set header [corners::header $corner -40 1.62]
        set deck [transient::enable_deck $header ".include $library" [instance dut $candidate in out vdd en $changes]]
        lappend jobs [list enable/$label/$name [file join $folder enable $label $name] $deck]
        foreach temp {-40 27 85} {
            set header [corners::header $corner $temp 1.62]
            set deck [transient::compression_deck $header ".include $library" [instance dut $candidate in out vdd en $changes]]
            lappend jobs [list swing/$label/$name/$temp [file join $folder swing $label $name $temp] $deck]
        }
    }
    return $jobs
}

# Supply current and output level with en low, every finalist side by side
proc study::off_deck {header finalists} {
    variable library
    set lines [list "* sizing study, disabled" $header ".include $library"]
    set control {.control op}
    set index 0
    foreach finalist $finalists {
        set k c$index
        lappend lines "Vdd$k vdd$k 0 {vdd}" "Rs$k in$k 0 50" \
            [instance $k $finalist in$k out$k vdd$k 0] "Cl$k out$k 0 0.25p"
        lappend control "let off_$k = -i(vdd$k) * 1e6" "let level_$k = v(out$k)" "print off_$k level_$k"
        incr index
    }
    lappend control .endc
    return [join [concat $lines $control .end] \n]
}

proc study::finalists {folder finalists} {
    set jobs {}
    foreach name {ff ff_rc_low} {
        foreach vdd $::study::supplies {
            set header [corners::header [corner_named $name] 85 $vdd]
            lappend jobs [list off/$name/$vdd [file join $folder off $name $vdd] [off_deck $header $finalists]]
        }
    }
    set index 0
    foreach finalist $finalists {
        lappend jobs {*}[transient_jobs $folder f$index $finalist {}]
        incr index
    }
    set results [pool::run $jobs [pool::cores] 1]
    pool::require $results

    set rows {}
    set index 0
    foreach finalist $finalists {
        set off 0.0
        set level Inf
        foreach name {ff ff_rc_low} {
            foreach vdd $::study::supplies {
                set values [pool::values [dict get $results off/$name/$vdd log]]
                set off [expr {max($off, [dict get $values off_c$index])}]
                set level [expr {min($level, [dict get $values level_c$index] - $vdd)}]
            }
        }
        lassign [transient_figures $results f$index] settle swing
        lappend rows [dict merge $finalist [dict create off_ua $off out_off_v $level settle_ns $settle swing_vpp $swing]]
        incr index
    }
    return $rows
}

# The worst start-up and compression figures of one finalist's runs; a run
# that printed no figure makes its figure empty, which no target accepts. The
# start-up must begin from the disabled state with the output held at vdd.
proc study::transient_figures {results label} {
    set settle 0.0
    set swing Inf
    foreach name {ss ss_rc_high} {
        set run enable/$label/$name
        set values [transient::enable_figures [dict get $results $run log]]
        if {abs([dict get $values vout_before_v] - 1.62) > 0.1} {
            error "$run: the output sits at [dict get $values vout_before_v] V before the enable edge"
        }
        if {![dict exists $values settle_ns] || $settle eq ""} {
            set settle ""
        } else {
            set settle [expr {max($settle, [dict get $values settle_ns])}]
        }
        foreach temp {-40 27 85} {
            set values [transient::compression_figures [dict get $results swing/$label/$name/$temp log]]
            if {![dict exists $values swing_vpp] || $swing eq ""} {
                set swing ""
            } else {
                set swing [expr {min($swing, [dict get $values swing_vpp])}]
            }
        }
    }
    return [list $settle $swing]
}

# The pick with each planted fault: halved_nfet halves the gain nfet's fingers
# and weak_switch cuts the series switch to a tenth, at their rows' points

proc study::faults {folder pick} {
    set wn [dict get $pick values wn]
    set halved [list wn [expr {2 * int($wn / 4)}]]
    set weak [list wsw [expr {2 * $wn / 10.0}]]
    set entries [list [list $pick {} nominal] [list $pick $halved halved_nfet] [list $pick $weak weak_switch]]
    set rows [run_ac $folder faults $entries [points 0]]

    set jobs {}
    foreach job [transient_jobs $folder weak $pick $weak] {
        if {[string match enable/* [lindex $job 0]]} {
            lappend jobs $job
        }
    }
    foreach {label changes} [list nominal {} weak_switch $weak] {
        foreach seed [mc_seeds] {
            lappend jobs [list mc/$label/$seed [file join $folder mc $label $seed] [mc_deck $pick $changes $seed]]
        }
    }
    set results [pool::run $jobs [pool::cores] 1]
    pool::require $results

    set summary {}
    foreach label {nominal halved_nfet weak_switch} {
        set worst Inf
        foreach row $rows {
            if {[dict get $row variant] eq $label} {
                set worst [expr {min($worst, [dict get $row gain])}]
            }
        }
        dict set summary $label worst_gain $worst
    }
    set settle 0.0
    foreach name {ss ss_rc_high} {
        set values [transient::enable_figures [dict get $results enable/weak/$name log]]
        if {![dict exists $values settle_ns] || $settle eq ""} {
            set settle ""
        } else {
            set settle [expr {max($settle, [dict get $values settle_ns])}]
        }
        dict set summary weak_switch final_gain_$name [dict get $values final_gain_db]
    }
    dict set summary weak_switch settle_ns $settle
    foreach label {nominal weak_switch} {
        set gains {}
        foreach seed [mc_seeds] {
            lappend gains [dict get [pool::values [dict get $results mc/$label/$seed log]] gain_c0]
        }
        dict set summary $label mc [statistics $gains]
    }
    return [list $rows $summary]
}

# Mismatch draws at the gain_mc row's point. The kit's process parameters do
# not vary here, because their switch acts per device; only mismatch is drawn.
proc study::mc_seeds {} {
    set seeds {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend seeds $seed
    }
    return $seeds
}

proc study::mc_deck {candidate changes seed} {
    variable library
    set header [corners::header [corner_named tt] 27 1.62]
    set header [string map [list ".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1" ".option seed=1" ".option seed=$seed"] $header]
    set lines [list "* sizing study, mismatch draw $seed" $header ".include $library" \
                   "Vddc0 vddc0 0 {vdd}" "Vsc0 sc0 0 dc 0 ac 1" "Rsc0 sc0 inc0 50" \
                   [instance c0 $candidate inc0 outc0 vddc0 vddc0 $changes] "Clc0 outc0 0 0.25p" \
                   .control "ac lin 1 1.4g 1.4g" "let gain_c0 = db(v(outc0) / v(inc0))" "print gain_c0" .endc .end]
    return [join $lines \n]
}

proc study::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [dict create mean $mean sigma $sigma low [expr {$mean - 3 * $sigma}]]
}

# Outputs

proc study::write_pick {file pick folder} {
    set values [dict merge [dict get $pick values] [dict create wsw [expr {2 * [dict get $pick values wn]}]]]
    switch -- [dict get $pick topology] {
        psplit {dict set values wr [expr {[dict get $values wp] / 10.0}]}
        nsplit {dict set values wr [expr {[dict get $values wn] / 10.0}]}
    }
    set where [string map [list $::root/ {}] $folder]
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {
        set commit "an uncommitted tree"
    }
    set day [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set channel [open $file w]
    puts $channel "# Generated by sizing/study.tcl (make sizing) at $commit on $day, from its run in $where; do not edit."
    puts $channel "# Widths in um at L = 0.15 um; rf, rb and cc as in sizing/candidates.spice."
    puts $channel ""
    puts $channel "set pick [list [dict merge [dict create topology [dict get $pick topology]] $values {rf 10k rb 12.5k cc 1p}]]"
    puts $channel "set figures [list [dict filter $pick key worst_gain worst_at idd_tt settle_ns swing_vpp off_ua out_off_v]]"
    close $channel
}

proc study::plot {folder script} {
    set path [file join $folder plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path
}

proc study::plots {folder} {
    plot $folder [string map [list @F@ $folder] {
        set datafile separator ","
        set terminal png size 900,600
        set output "@F@/reproduction.png"
        set title "Self-biased inverter at (W/L)p/(W/L)n = 2/1, 1.4 GHz into 0.25 pF"
        set xlabel "nfet width (um)"
        set ylabel "gain (dB)"
        set y2label "supply power (mW)"
        set y2tics
        set key left top
        plot "< grep '^width,tt,' @F@/reproduction.csv" using 5:7 with linespoints title "gain, tt 1.8 V 27 C", \
             "< grep '^width,ss,' @F@/reproduction.csv" using 5:7 with linespoints title "gain, ss 1.62 V -40 C", \
             "< grep '^width,tt,' @F@/reproduction.csv" using 5:10 axes x1y2 with linespoints dashtype 2 title "power, tt", \
             "< grep '^width,ss,' @F@/reproduction.csv" using 5:10 axes x1y2 with linespoints dashtype 2 title "power, ss"
        set output "@F@/candidates.png"
        set title "Worst gain over the 63 points against the supply current at tt"
        set xlabel "supply current at tt, 1.8 V, 27 C (mA)"
        set ylabel "worst gain (dB)"
        unset y2label
        unset y2tics
        set arrow from graph 0, first 9 to graph 1, first 9 nohead dashtype 2
        set arrow from first 2.4, graph 0 to first 2.4, graph 1 nohead dashtype 2
        plot "< grep ',thesis,' @F@/summary.csv" using 4:3 with points pt 7 title "thesis inverter", \
             "< grep ',psplit,' @F@/summary.csv" using 4:3 with points pt 5 title "split gate, pfet mirror", \
             "< grep ',nsplit,' @F@/summary.csv" using 4:3 with points pt 9 title "split gate, nfet mirror"
    }]
}

# Main

proc study::main {arguments} {
    set short [expr {[lindex $arguments 0] eq "--short"}]
    if {$short} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 1} {
        error "usage: tclsh sizing/study.tcl ?--short? FOLDER"
    }
    set folder [file normalize [lindex $arguments 0]]
    file mkdir $folder

    set rows [reproduction $folder $short]
    table::write [file join $folder reproduction.csv] {sweep corner temp vdd wn wp gain idd vout power_mw} $rows
    if {!$short} {
        puts "ratio that puts the output at vdd/2 at tt: [format %.2f [half_supply_ratio $rows]]"
    }

    set grid [grid $short]
    set entries {}
    foreach candidate $grid {
        lappend entries [list $candidate {} nominal]
    }
    set rows [run_ac $folder sweep $entries [points $short]]
    set columns {candidate topology variant corner temp vdd wn wp rref gain idd vout}
    set filled {}
    foreach row $rows {
        if {![dict exists $row rref]} {
            dict set row rref -
        }
        lappend filled $row
    }
    table::write [file join $folder sweep.csv] $columns $filled
    set summaries [picker::summary [picker::load [file join $folder sweep.csv]]]
    table::write [file join $folder summary.csv] {candidate topology worst_gain idd_tt worst_at} $summaries
    if {$short} {
        return
    }

    foreach candidate $grid {
        set by_name([dict get $candidate name]) $candidate
    }
    set shortlist {}
    foreach summary [picker::shortlist $summaries 4] {
        lappend shortlist [dict merge $by_name([dict get $summary candidate]) $summary]
    }
    set finalists [finalists $folder $shortlist]
    table::write [file join $folder finalists.csv] \
        {candidate topology worst_gain worst_at idd_tt settle_ns swing_vpp off_ua out_off_v} $finalists
    foreach finalist $finalists {
        puts "finalist [dict get $finalist candidate]: [join [concat [picker::misses $finalist]] {, }]"
    }
    set pick [picker::choose $finalists]
    if {$pick eq ""} {
        error "no finalist meets every target; see $folder/finalists.csv"
    }
    puts "pick: [dict get $pick candidate]"
    write_pick [file join $::here pick.tcl] $pick $folder

    lassign [faults $folder $pick] rows summary
    table::write [file join $folder faults.csv] $columns $rows
    set channel [open [file join $folder faults.txt] w]
    puts $channel $summary
    close $channel
    puts "faults: $summary"
    plots $folder
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
