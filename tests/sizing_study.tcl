# Tests of the sizing study's picker, its corners and its short sweep, run by
# `make test`

source [file join [file dirname [info script]] harness.tcl]
source runner/pool.tcl
foreach part {corners table picker} {
    source sizing/$part.tcl
}

# A sweep row at a corner; the typical point is tt, 27 C, 1.8 V
proc row {candidate corner temp vdd gain idd} {
    return [dict create candidate $candidate topology psplit corner $corner temp $temp vdd $vdd gain $gain idd $idd]
}

proc finalist {name args} {
    return [dict merge [dict create candidate $name worst_gain 10.0 idd_tt 1.0 settle_ns 50.0 \
                            swing_vpp 1.2 off_ua 0.1] $args]
}

# Worst gain and typical current

case summary_takes_least_gain_either_order {
    foreach order {{8.5 11.0} {11.0 8.5}} {
        lassign $order first second
        set rows [list [row a tt 27 1.8 12.0 1.5] [row a ss -40 1.62 $first 0.4] [row a ff 85 1.98 $second 2.0]]
        set summary [lindex [picker::summary $rows] 0]
        expect {[dict get $summary worst_gain] == 8.5} "worst gain [dict get $summary worst_gain] for $order"
        expect {[dict get $summary idd_tt] == 1.5} "typical current [dict get $summary idd_tt]"
    }
}

case summary_needs_the_typical_point {
    fails {picker::summary [list [row a ss -40 1.62 9.0 1.0]]} {"candidate a" "tt, 27 C, 1.8 V"}
}

case summary_refuses_two_typical_points {
    fails {picker::summary [list [row a tt 27 1.8 9.0 1.0] [row a tt 27 1.8 9.5 1.1]]} {"candidate a" "two rows"}
}

# Shortlist: gain and current bounds, least current first

case shortlist_orders_by_current_either_order {
    foreach order {{1.2 0.9} {0.9 1.2}} {
        lassign $order first second
        set summaries [list [finalist a idd_tt $first] [finalist b idd_tt $second]]
        set names {}
        foreach summary [picker::shortlist $summaries 2] {
            lappend names [dict get $summary candidate]
        }
        set expected [expr {$first < $second ? {a b} : {b a}}]
        expect {$names eq $expected} "order $names for currents $order"
    }
}

case shortlist_gain_bound {
    set list [picker::shortlist [list [finalist low worst_gain 8.999] [finalist edge worst_gain 9.0]] 4]
    expect {[llength $list] == 1 && [dict get [lindex $list 0] candidate] eq "edge"} "kept: $list"
}

case shortlist_current_bound {
    set list [picker::shortlist [list [finalist high idd_tt 2.401] [finalist edge idd_tt 2.4]] 4]
    expect {[llength $list] == 1 && [dict get [lindex $list 0] candidate] eq "edge"} "kept: $list"
}

case shortlist_count {
    set list [picker::shortlist [list [finalist a idd_tt 1.0] [finalist b idd_tt 1.1] [finalist c idd_tt 1.2]] 2]
    expect {[llength $list] == 2} "kept [llength $list]"
}

# Choice among finalists: every target, then least current

case choose_least_current_either_order {
    foreach order {{1.3 0.8} {0.8 1.3}} {
        lassign $order first second
        set pick [picker::choose [list [finalist a idd_tt $first] [finalist b idd_tt $second]]]
        set expected [expr {$first < $second ? "a" : "b"}]
        expect {[dict get $pick candidate] eq $expected} "picked [dict get $pick candidate] for $order"
    }
}

case choose_skips_each_target_just_missed {
    foreach {key value} {worst_gain 8.99 idd_tt 2.41 settle_ns 80.1 swing_vpp 0.959 off_ua 1.61 settle_ns {} swing_vpp {}} {
        set pick [picker::choose [list [finalist cheap idd_tt 0.5 $key $value] [finalist edge]]]
        expect {[dict get $pick candidate] eq "edge"} "picked [dict get $pick candidate] with $key '$value'"
    }
}

case choose_accepts_each_target_met_exactly {
    set pick [picker::choose [list [finalist edge worst_gain 9.0 idd_tt 2.4 settle_ns 80.0 swing_vpp 0.96 off_ua 1.6]]]
    expect {$pick ne ""} "the finalist on every bound was refused"
}

case choose_none {
    set pick [picker::choose [list [finalist a settle_ns 120.0]]]
    expect {$pick eq ""} "picked $pick"
}

# Tables

proc sweep_file {name text} {
    file mkdir build/tests/sizing
    set path build/tests/sizing/$name.csv
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

case load_reads_a_sweep {
    set path [sweep_file good "candidate,topology,corner,temp,vdd,gain,idd\na,psplit,tt,27,1.8,12.5,1.1\n"]
    set rows [picker::load $path]
    expect {[llength $rows] == 1 && [dict get [lindex $rows 0] gain] == 12.5} "rows: $rows"
}

case load_refuses_a_missing_file {
    fails {picker::load build/tests/sizing/absent.csv} {absent.csv}
}

case load_refuses_a_missing_column {
    set path [sweep_file nogain "candidate,topology,corner,temp,vdd,idd\na,psplit,tt,27,1.8,1.1\n"]
    fails {picker::load $path} {nogain.csv gain}
}

case load_refuses_a_garbled_number {
    set path [sweep_file garbled "candidate,topology,corner,temp,vdd,gain,idd\na,psplit,tt,27,1.8,12.5dB,1.1\n"]
    fails {picker::load $path} {garbled.csv gain}
}

case load_refuses_a_short_row {
    set path [sweep_file short "candidate,topology,corner,temp,vdd,gain,idd\na,psplit,tt,27,1.8,12.5\n"]
    fails {picker::load $path} {short.csv}
}

# The short sweep: one corner, two sizes of the split-gate candidate

case short_sweep {
    set folder build/tests/sizing/short
    file delete -force $folder
    set status [catch {exec tclsh sizing/study.tcl --short $folder 2>@1} output]
    expect {!$status} "short sweep failed: $output"
    set rows [picker::load $folder/sweep.csv]
    expect {[llength $rows] == 2} "[llength $rows] rows"
    foreach row $rows {
        expect {[dict get $row gain] > 5 && [dict get $row gain] < 25} "gain [dict get $row gain] dB"
        expect {[dict get $row idd] > 0.1 && [dict get $row idd] < 5} "current [dict get $row idd] mA"
    }
}

# The sizing pick built by the study against the same pick built by signoff, at
# ss and ss_rc_high, cold and at the low supply. The pick's bias current flows
# through its res_high_po reference, so the passive corner moves the current by
# several percent, well beyond what the two sides may differ by.

set pick_temp -40
set pick_vdd 1.62

# The pick of sizing/pick.tcl as a cell, followed by the candidates
proc pick_cell {} {
    source sizing/pick.tcl
    set instance [picker::instance Xdrive $pick vss]
    set channel [open sizing/candidates.spice]
    set candidates [read $channel]
    close $channel

    set folder build/tests/sizing/pick
    file mkdir $folder
    set path $folder/pick.spice
    set channel [open $path w]
    puts -nonewline $channel ".subckt pick in out vdd en vss\n$instance\n.ends pick\n\n$candidates"
    close $channel
    return $path
}

# Signoff's figures for the pick at both corners, run once and kept for later cases
proc signoff_pick {} {
    global signoff_pick pick_temp pick_vdd
    if {[info exists signoff_pick]} {
        return $signoff_pick
    }
    pick_cell
    set figures {}
    foreach corner {ss ss_rc_high} {
        # Give temperature and supply as two --at options, because signoff
        # reads a comma inside one as a list of values.
        lassign [command signoff sim tests/cases/sizing_pick.toml pick --schematic --corner $corner \
                     --at temp=$pick_temp --at vdd=$pick_vdd] code output
        expect {$code == 0} "signoff sim of the pick at $corner failed: $output"
        expect {[regexp -line "^pick $corner temp=(\\S+) vdd=(\\S+): (.+)$" $output -> temp vdd printed]} \
            "no figures from signoff at $corner: $output"
        expect {$temp == $pick_temp && $vdd == $pick_vdd} "signoff ran the pick at $corner at $temp C and $vdd V"
        foreach pair [split $printed ,] {
            expect {[regexp {^\s*(\w+)=(\S+)$} $pair -> name value] && [string is double -strict $value]} \
                "unread figure '$pair' from signoff at $corner"
            dict set figures $corner $name $value
        }
        foreach name {idd_ma gain_db} {
            expect {[dict exists $figures $corner $name]} "no $name from signoff at $corner: $output"
        }
    }
    set signoff_pick $figures
}

# Runs the pick at both corners with headers from the command given, and checks
# it against signoff. Returns the figures of both sides.
proc pick_against_signoff {name header} {
    global pick_temp pick_vdd
    set current 0.01
    set gain 0.1
    set percent [format %g [expr {100 * $current}]]

    # Corners and bench
    set corners {}
    foreach entry [corners::read signoff/txdriver.limits.toml] {
        dict set corners [dict get $entry name] $entry
    }
    set cell [file normalize [pick_cell]]
    set channel [open tests/cases/sizing_pick.sp]
    set bench [join [lrange [split [read $channel] \n] 1 end] \n]
    close $channel

    # Study
    set jobs {}
    foreach corner {ss ss_rc_high} {
        expect {[dict exists $corners $corner]} "no $corner in signoff/txdriver.limits.toml"
        set deck "[{*}$header [dict get $corners $corner] $pick_temp $pick_vdd].include $cell\n$bench"
        lappend jobs [list $corner build/tests/sizing/$name/$corner $deck]
    }
    set results [pool::require [pool::run $jobs 2]]
    set study {}
    foreach corner {ss ss_rc_high} {
        set values [pool::values [dict get $results $corner log]]
        foreach figure {idd_ma gain_db} {
            expect {[dict exists $values $figure]} "no $figure in the study's run at $corner"
            dict set study $corner $figure [dict get $values $figure]
        }
    }

    # Study against signoff
    set signoff [signoff_pick]
    foreach corner {ss ss_rc_high} {
        set label "$corner (res [dict get $corners $corner res], cap [dict get $corners $corner cap])"
        set ours [dict get $study $corner idd_ma]
        set theirs [dict get $signoff $corner idd_ma]
        expect {abs($ours - $theirs) <= $current * abs($theirs)} \
            "idd_ma at $label: study [format %.5g $ours] mA, signoff [format %.5g $theirs] mA, more than $percent % apart"
        set ours [dict get $study $corner gain_db]
        set theirs [dict get $signoff $corner gain_db]
        expect {abs($ours - $theirs) <= $gain} \
            "gain_db at $label: study [format %.5g $ours] dB, signoff [format %.5g $theirs] dB, more than $gain dB apart"
    }

    # Passive corner seen by each side
    foreach {side figures} [list study $study signoff $signoff] {
        set typical [dict get $figures ss idd_ma]
        set high [dict get $figures ss_rc_high idd_ma]
        expect {abs($high - $typical) > $current * abs($typical)} \
            "idd_ma by $side: [format %.5g $high] mA at ss_rc_high and [format %.5g $typical] mA at ss,\
             within $percent %, so the passives did not move it"
    }
    return [list $study $signoff]
}

case corner_against_signoff {
    lassign [pick_against_signoff corner corners::header] study signoff
    set line {}
    foreach corner {ss ss_rc_high} {
        lappend line [format "%s %.4f mA %.3f dB (signoff %.4f mA %.3f dB)" $corner \
            [dict get $study $corner idd_ma] [dict get $study $corner gain_db] \
            [dict get $signoff $corner idd_ma] [dict get $signoff $corner gain_db]]
    }
    puts "      pick at $::pick_temp C, $::pick_vdd V: [join $line {, }]"
}

# The same check on a copy of the corner builder that always takes the typical
# passives must fail at ss_rc_high
case corner_against_signoff_catches_typical_passives {
    set folder [broken_copy tests/cases/corners_typical_passives.patch]
    set child [interp create]
    try {
        $child eval [list source sizing/limits.tcl]
        $child eval [list source [file join $folder sizing corners.tcl]]
        interp alias {} typical_passives_header $child corners::header
        fails {pick_against_signoff typical_passives typical_passives_header} {idd_ma ss_rc_high "res high" "% apart"}
    } finally {
        interp delete $child
    }
}

# The study's layout allowance against extraction: inverter A of the inv_cc
# default drawn with the allowance's gain devices, in the inverter bench at tt,
# against the same bench on signoff's extraction of the cell

case allowance_against_extraction {
    set corner {}
    foreach entry [corners::read signoff/prims.limits.toml] {
        if {[dict get $entry name] eq "tt"} {
            set corner $entry
        }
    }
    set deck [join [list "* allowance check" [corners::header $corner 27 1.8] \
        ".include [file normalize sizing/candidates.spice]" \
        "Vdd vdd 0 {vdd}" "Vs s 0 dc 0 ac 1" "Cc s in 1u" "Rf out in 10k" \
        "Xmn out in 0 0 gain_nfet w=40" "Xmp out in vdd vdd gain_pfet w=80" \
        "Cwire out 0 {c_wire * 120}" "Cl out 0 0.25p" \
        ".control" "ac lin 1 1.4g 1.4g" "let gain_db = db(v(out) / v(in))" "print gain_db" \
        ".endc" ".end"] \n]
    set results [pool::require [pool::run [list [list allowance build/tests/sizing/allowance $deck]] 1]]
    set ours [dict get [pool::values [dict get $results allowance log]] gain_db]

    set status [catch {exec signoff sim signoff/prims.toml inverter --corner tt 2>@1} output]
    expect {!$status} "signoff sim failed: $output"
    expect {[regexp {inverter tt: gain_db=([-0-9.e+]+)} $output -> extracted]} "no gain_db from signoff: $output"
    expect {abs($ours - $extracted) <= 0.5} "allowance $ours dB, extracted $extracted dB"
    puts "      allowance [format %.2f $ours] dB, extracted [format %.2f $extracted] dB"
}

# One point's gain against the hand formula from its operating point:
# (gmn + gmp) / abs(gdsn + gdsp + 1/Rf + j w Cout), with Cout the load, the
# wiring allowance, and both fets' drain junction and gate-drain overlap and
# wiring. Each gm is degenerated by the resistance in its source: for the nfet
# the series switch (1/gds in triode) and both contact allowances, for the pfet
# its own. Each gate sees the input through its 1 pF coupling capacitor against
# its own gate capacitance and wiring, the overlap and wiring to the drain
# counted (1 + gain) times. Rf carries the heads that extraction adds.

case gain_by_hand {
    set corner {}
    foreach entry [corners::read signoff/txdriver.limits.toml] {
        if {[dict get $entry name] eq "tt"} {
            set corner $entry
        }
    }
    set devices {n xc0.xmn.xm.msky130_fd_pr__nfet_01v8 p xc0.xmp.xm.msky130_fd_pr__pfet_01v8
                 switch xc0.xsw.xm.msky130_fd_pr__nfet_01v8}
    set control {}
    foreach {row device} $devices {
        foreach quantity {gm gds capbd cgdo cgg} {
            lappend control "let ${quantity}_$row = @m.$device\[$quantity\]" "print ${quantity}_$row"
        }
    }
    set deck [join [list "* gain by hand" [corners::header $corner 27 1.8] \
        ".include [file normalize sizing/candidates.spice]" \
        "Vdd vdd 0 {vdd}" "Vs s 0 dc 0 ac 1" "Rs s in 50" \
        "Xc0 in out vdd vdd 0 drv_psplit wn=40 wp=80 wr=8 wsw=80 rref=10k" "Cl out 0 0.25p" \
        ".control" "op" {*}$control "ac lin 1 1.4g 1.4g" "let gain_db = db(v(out) / v(in))" "print gain_db" \
        ".endc" ".end"] \n]
    set results [pool::require [pool::run [list [list hand build/tests/sizing/hand $deck]] 1]]
    set values [pool::values [dict get $results hand log]]
    foreach name {gm_n gds_n capbd_n cgdo_n cgg_n gm_p gds_p capbd_p cgdo_p cgg_p gds_switch gain_db} {
        expect {[dict exists $values $name]} "no $name in the run"
    }
    dict with values {
        set source_n [expr {1 / $gds_switch + 157.0 / 40 + 157.0 / 80}]
        set source_p [expr {480.0 / 80}]
        set miller_n [expr {$cgdo_n + 0.048e-15 * 40}]
        set miller_p [expr {$cgdo_p + 0.026e-15 * 80}]
        set cout [expr {0.25e-12 + 0.29e-15 * 120 + $capbd_n + $capbd_p + $miller_n + $miller_p}]
        set conductance [expr {$gds_n + $gds_p + 1 / (10e3 * 1.049)}]
        set omega [expr {2 * acos(-1) * 1.4e9}]
        set gain 0.0
        foreach pass {1 2 3} {
            set share_n [expr {1e-12 / (1e-12 + $cgg_n + 0.22e-15 * 40 + $miller_n * $gain)}]
            set share_p [expr {1e-12 / (1e-12 + $cgg_p + 0.17e-15 * 80 + $miller_p * $gain)}]
            set gm [expr {$share_n * $gm_n / (1 + $gm_n * $source_n) + $share_p * $gm_p / (1 + $gm_p * $source_p)}]
            set gain [expr {$gm / hypot($conductance, $omega * $cout)}]
        }
        set hand [expr {20 * log10($gain)}]
    }
    expect {abs($hand - $gain_db) <= 1.0} \
        "by hand [format %.2f $hand] dB, simulated [format %.2f $gain_db] dB"
    puts "      gain by hand [format %.2f $hand] dB, simulated [format %.2f $gain_db] dB"
}

run_cases
