# Tests of the start-up bench on stand-ins and on the schematic netlist

source [file join [file dirname [info script]] harness.tcl]

set misses {}

set deck benches/enable.sp
set standins tests/cases/enable_standins.spice
set ss {process ss res typical cap typical}
set ss_rc_high {process ss res high cap high}
set folder [file join $root build tests driver_enable]
file mkdir $folder

set stop "tran 22.32p 303.6n 0 22.32p"
set edge_ns [expr {4 / 1.4}]

# Helpers

# A figure the run printed, or "" when it printed none; a garbled or repeated
# line fails
proc optional {output name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*$" $output]
    if {![llength $lines]} {
        return ""
    }
    expect {[llength $lines] == 1} "$name printed [llength $lines] times"
    return [printed $output $name]
}

proc read_text {path} {
    expect {[file isfile $path]} "no file $path"
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a netlist of the driver for the cases below; returns its path
proc netlist_copy {name text} {
    set path [file join $::folder $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The netlist without one instance and its continuation lines
proc without_instance {text name} {
    set count [regsub -line -all "^$name \[^\n\]*\n(\\+\[^\n\]*\n)*" $text {} text]
    expect {$count == 1} "the netlist holds $count instances named $name"
    return $text
}

# The netlist with every segment of the Rb chain at the length given
proc with_rb_length {text length} {
    expect {[string is double -strict $length] && $length > 0} "segment length is not a length: $length"
    set count [regsub -line -all {^(XRb\d+ [^\n]*\mL=)[0-9.]+} $text "\\1$length" text]
    expect {$count > 0} "the netlist holds no XRb segment"
    return $text
}

# The bench on a stand-in driver with the parameters given
proc standin {parameters {edits {}}} {
    set instance "Xdut in out en vdd 0 txdriver"
    return [bench_at $::deck $::ss 27 1.62 $::standins [list $instance "Xdut in out en vdd 0 enable_standin $parameters" {*}$edits]]
}

proc schematic {corner {cells build/driver/txdriver.spice} {edits {}}} {
    return [bench_at $::deck $corner -40 1.62 $cells $edits]
}

# The drawn design's figures, each run once
set drawn [dict create]
proc drawn {name} {
    if {![dict exists $::drawn $name]} {
        dict set ::drawn $name [schematic [set ::$name]]
    }
    return [dict get $::drawn $name]
}

# Start-up by hand, from the enabled operating point. The gp node is the
# slower gate. It starts at the supply and falls to its bias through the Rb
# chain into the coupling capacitor and the pfet's gate, so
# tau_p = Rb (Ccp + Cgg,p). At this low overdrive the gain is about in
# proportion to the stage current, which is the pfet's, so the gain is within
# 1 dB once gp is within dv = (1 - 10^(-1/20)) Id/gm of its bias, which takes
# tau_p ln(swing/dv). gn falls through Rf into Ccn and the nfet's gate, and the
# nfet's feedback only speeds that up, so the model holds while
# Rf (Ccn + Cgg,n) < tau_p. We hold the bench to the model within 25 %.
proc gate_figures {corner cells} {
    set text [read_text $cells]
    set chains {}
    foreach chain {Rb Rf} {
        set terms {}
        foreach {line name} [regexp -all -inline -line "^(X${chain}\\d+) " $text] {
            set device "r.xdut.[string tolower $name].x0"
            lappend terms "@$device.rbody\[resistance\] + @$device.rhead\[resistance\]"
        }
        expect {[llength $terms]} "$cells holds no X$chain segment"
        lappend chains [join $terms " + "]
    }
    lassign $chains rb rf
    set pfet "@m.xdut.xmpa.msky130_fd_pr__pfet_01v8"
    set nfet "@m.xdut.xmna.msky130_fd_pr__nfet_01v8"
    set lines [list "* gate nodes of the driver, enabled" \
        "Vdd vdd 0 {vdd}" "Ven en 0 {vdd}" "Vsource source 0 0" "Rsource source in 50" \
        "Cload out 0 0.25p" "Xdut in out en vdd 0 txdriver" \
        .control op \
        "let rb_ohm = $rb" \
        "let rf_ohm = $rf" \
        "let cp_f = @c.xdut.xccp.c1\[capacitance\] + $pfet\[cgg\]" \
        "let cn_f = @c.xdut.xccn.c1\[capacitance\] + $nfet\[cgg\]" \
        "let id_a = $pfet\[id\]" \
        "let gm_s = $pfet\[gm\]" \
        "let swing_v = v(vdd) - v(xdut.gp)"]
    set names {rb_ohm rf_ohm cp_f cn_f id_a gm_s swing_v}
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines .endc .end
    set path [file join $::folder gates.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set output [bench_at $path $corner -40 1.62 $cells]
    set figures [dict create]
    foreach name $names {
        dict set figures $name [printed $output $name]
    }
    return $figures
}

proc by_hand {figures} {
    foreach name {rb_ohm rf_ohm cp_f cn_f id_a gm_s swing_v} {
        expect {[dict exists $figures $name]} "no $name among the gate figures"
        set value [dict get $figures $name]
        expect {[string is double -strict $value] && $value > 0} "$name is $value"
        set $name $value
    }
    set tau_p [expr {$rb_ohm * $cp_f * 1e9}]
    set tau_n [expr {$rf_ohm * $cn_f * 1e9}]
    expect {$tau_n < $tau_p} "gn's time constant $tau_n ns is not under gp's $tau_p ns, so the model does not hold"
    set dv [expr {(1 - 10 ** (-1 / 20.0)) * $id_a / $gm_s}]
    expect {$swing_v > $dv} "gp moves $swing_v V, less than the 1 dB step $dv V"
    return [dict create tau_p_ns $tau_p tau_n_ns $tau_n dv_v $dv settle_ns [expr {$tau_p * log($swing_v / $dv)}]]
}

# The bench's figure within 25 % of the hand model; a factor of 2 either way fails
proc near_hand {measured hand} {
    foreach value [list $measured $hand] {
        expect {[string is double -strict $value] && $value > 0} "not a time: $value"
    }
    set ratio [expr {$measured / $hand}]
    expect {$ratio >= 0.8 && $ratio <= 1.25} "settle_ns $measured against $hand by hand, a ratio of $ratio outside 0.8 to 1.25"
}

# Stand-ins with answers by hand

# Time from the edge at which a rise of time constant tau comes within the
# window of its final value
proc rise_ns {tau_ns window_db} {
    return [expr {$tau_ns * log(1 / (1 - 10 ** (-$window_db / 20.0)))}]
}

# The gap in dB of a gain that ends over (a fraction) above its final value
# and decays with slow_ns, averaged over the last 50 ns of the run. The run's
# last whole period ends at its 13600th sample.
proc gap_db {over slow_ns} {
    set last [expr {13600 * 0.02232 - $::edge_ns}]
    set first [expr {$last - 70 * 0.71424}]
    set tail [expr {$slow_ns / ($last - $first) * (exp(-$first / $slow_ns) - exp(-$last / $slow_ns))}]
    return [expr {-20 * log10(1 + $over * $tail)}]
}

# The slow time constant that gives the gap in dB, by bisection
proc slow_for_gap {over gap} {
    set low 1.0
    set high 1000.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {abs([gap_db $over $middle]) < abs($gap)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

case standin_rise_by_hand {
    foreach tau {10 20} {
        set output [standin "gain=4 tau=${tau}n"]
        expect {abs([printed $output final_gain_db] - 20 * log10(4)) < 0.01} "final gain [printed $output final_gain_db] dB for tau $tau ns"
        expect {abs([printed $output ac_gain_db] - 20 * log10(4)) < 0.001} "ac gain [printed $output ac_gain_db] dB"
        set hand [rise_ns $tau [expr {1 - abs([printed $output gap_db])}]]
        set settle [printed $output settle_ns]
        expect {abs($settle - $hand) < 1} "settle_ns $settle for tau $tau ns, by hand $hand"
    }
}

case standin_vout_before_edge {
    set output [standin "drop=0.05"]
    set level [printed $output vout_before_v]
    expect {abs($level - 1.57) < 0.001} "vout_before_v $level, expected 1.57"
}

# The last excursion counts: a dip after the rise and one during it
case standin_late_dip_sets_the_time {
    set output [standin "tau=10n dip_at=60n dip=0.5"]
    set hand [expr {60 + 0.1 + 2 + 0.1 - $::edge_ns}]
    set settle [printed $output settle_ns]
    expect {abs($settle - $hand) < 1} "settle_ns $settle, by hand $hand (end of the dip)"
}

case standin_early_dip_leaves_the_rise {
    set output [standin "tau=10n dip_at=10n dip=0.5"]
    set hand [rise_ns 10 [expr {1 - abs([printed $output gap_db])}]]
    set settle [printed $output settle_ns]
    expect {abs($settle - $hand) < 1} "settle_ns $settle, by hand $hand (the rise)"
}

# Just inside and just past each condition of the figure
foreach {name parameters printed} [list \
    gain_above_7db gain=[expr {10 ** (7.1 / 20)}] 1 \
    gain_below_7db gain=[expr {10 ** (6.9 / 20)}] 0 \
    drop_inside drop=0.09 1 \
    drop_outside drop=0.11 0 \
] {
    case standin_$name [list apply {{parameters printed} {
        set output [standin $parameters]
        printed $output final_gain_db
        printed $output vout_before_v
        set settle [optional $output settle_ns]
        expect {($settle ne "") == $printed} "settle_ns is '$settle' for $parameters"
    }} $parameters $printed]
}

foreach {name over gap printed} {
    under_inside -1 0.09 1
    under_outside -1 0.11 0
    above_inside 1 -0.09 1
    above_outside 1 -0.11 0
} {
    case standin_gap_$name [list apply {{over gap printed} {
        set slow [slow_for_gap $over $gap]
        set output [standin "tau=5n over=$over slow=${slow}n"]
        set seen [printed $output gap_db]
        expect {abs($seen - $gap) < 0.005} "gap_db $seen for slow $slow ns, by hand $gap"
        set settle [optional $output settle_ns]
        expect {($settle ne "") == $printed} "settle_ns is '$settle' at a gap of $seen dB"

        # The window less the gap puts its edge 1 dB from the ac gain, which
        # the slow term crosses at a time known by hand
        if {$printed} {
            set bound [expr {10 ** (($over > 0 ? 1 : -1) / 20.0)}]
            set hand [expr {$slow * log(1 / abs(1 - $bound))}]
            expect {abs($settle - $hand) < 1} "settle_ns $settle, by hand $hand"
        }
    }} $over $gap $printed]
}

# A run too short for a final value prints nothing, and no error line
case standin_short_run_prints_nothing {
    set output [standin "" [list $::stop "tran 22.32p 30n 0 22.32p"]]
    foreach name {vout_before_v final_gain_db settle_ns} {
        expect {[optional $output $name] eq ""} "a 30 ns run printed $name"
    }
}

case missing_netlist_fails {
    fails {schematic $::ss [file join $::folder absent.spice]} {"no netlist"}
}

case garbled_netlist_fails {
    set text [read_text build/driver/txdriver.spice]
    set path [netlist_copy garbled [string map {".ends" ""} $text]]
    fails {schematic $::ss $path} {"ngspice"}
}

# The drawn design

foreach corner {ss_rc_high ss} {
    case drawn_settles_${corner} [list apply {{corner} {
        set output [drawn $corner]
        set settle [printed $output settle_ns]
        puts "  $corner: settle_ns $settle, final [printed $output final_gain_db] dB, ac [printed $output ac_gain_db] dB"
        expect {$settle > 0 && $settle < 100} "settle_ns $settle at $corner"
    }} $corner]
}

# DR3: a switch that never turns on must give no figure
foreach corner {ss_rc_high ss} {
    case switch_tied_low_${corner} [list apply {{corner} {
        set text [read_text build/driver/txdriver.spice]
        set text [edited $text {"XMSW1 sn en vss vss" "XMSW1 sn vss vss vss" "XMSW2 sn en vss vss" "XMSW2 sn vss vss vss"}]
        set output [schematic [set ::$corner] [netlist_copy switch_low $text]]
        set final [printed $output final_gain_db]
        puts "  $corner, switch off: final gain $final dB, ac gain [printed $output ac_gain_db] dB"
        expect {$final < 7} "final gain $final dB with the switch off"
        expect {[optional $output settle_ns] eq ""} "a figure with the switch off"
    }} $corner]
}

# DR26: a run cut short can only report a longer time
foreach after {120 200} {
    case cut_short_${after}ns [list apply {{after} {
        set full [printed [drawn ss_rc_high] settle_ns]
        set stop [format %.1fn [expr {$after + $::edge_ns + 0.05}]]
        set output [schematic $::ss_rc_high build/driver/txdriver.spice [list $::stop "tran 22.32p $stop 0 22.32p"]]
        set settle [optional $output settle_ns]
        puts "  stop ${after} ns after the edge: settle_ns '$settle', gap [printed $output gap_db] dB"
        expect {$settle eq "" || $settle >= $full} "settle_ns $settle against $full ns over the full run"
    }} $after]
}

# Rb raised until the drawn bench settles just over 100 ns at ss_rc_high,
# and just under for the pair
foreach {length over} {6.6 1 6.3 0} {
    case rb_segments_${length}um [list apply {{length over} {
        set text [with_rb_length [read_text build/driver/txdriver.spice] $length]
        set output [schematic $::ss_rc_high [netlist_copy rb_$length $text]]
        set settle [optional $output settle_ns]
        puts "  Rb segments $length um: settle_ns '$settle'"
        if {$over} {
            expect {$settle eq "" || $settle > 100} "settle_ns $settle passes the row"
        } else {
            expect {$settle ne "" && $settle < 100} "settle_ns '$settle' fails the row"
        }
    }} $length $over]
}

case rb_slow_cut_short {
    set text [with_rb_length [read_text build/driver/txdriver.spice] 6.6]
    set stop [format %.1fn [expr {200 + $::edge_ns + 0.05}]]
    set output [schematic $::ss_rc_high [netlist_copy rb_6.6 $text] [list $::stop "tran 22.32p $stop 0 22.32p"]]
    set settle [optional $output settle_ns]
    expect {$settle eq "" || $settle > 100} "settle_ns $settle passes the row over a 200 ns run"
}

# Without the hold pfet out is not held before the edge when cold
case no_hold_gives_no_figure {
    set text [without_instance [read_text build/driver/txdriver.spice] XMHOLD]
    set output [schematic $::ss [netlist_copy no_hold $text]]
    set level [printed $output vout_before_v]
    puts "  without XMHOLD: out at $level V before the edge"
    expect {$level < 1.62 - 0.1} "out at $level V before the edge"
    expect {[optional $output settle_ns] eq ""} "a figure with out at $level V"
}

foreach corner {ss_rc_high ss} {
    case by_hand_${corner} [list apply {{corner} {
        set hand [by_hand [gate_figures [set ::$corner] build/driver/txdriver.spice]]
        set settle [printed [drawn $corner] settle_ns]
        puts [format "  %s: tau_p %.2f ns, tau_n %.2f ns, dv %.1f mV, %.1f ns by hand, %.1f ns simulated" \
            $corner [dict get $hand tau_p_ns] [dict get $hand tau_n_ns] [expr {1000 * [dict get $hand dv_v]}] \
            [dict get $hand settle_ns] $settle]
        near_hand $settle [dict get $hand settle_ns]
        foreach factor {2 0.5} {
            fails {near_hand [expr {$factor * $settle}] [dict get $hand settle_ns]} {ratio}
        }
    }} $corner]
}

# Helpers on bad input

case optional_absent_garbled_twice {
    expect {[optional "a = 1\n" settle_ns] eq ""} "a figure from nothing"
    expect {[optional "settle_ns = 5.5e+01\n" settle_ns] == 55} "settle_ns not read"
    fails {optional "settle_ns = fast\n" settle_ns} {"not a number"}
    fails {optional "settle_ns = 1\nsettle_ns = 2\n" settle_ns} {"2 times"}
}

case netlist_edits_refuse_bad_input {
    set text [read_text build/driver/txdriver.spice]
    fails {without_instance $text XMNOTHERE} {"0 instances"}
    set removed [without_instance $text XMHOLD]
    expect {[string first XMHOLD $removed] < 0} "XMHOLD left in"
    expect {[llength [split $text \n]] - [llength [split $removed \n]] == 2} "not exactly the instance's two lines removed"
    fails {with_rb_length $text long} {"not a length"}
    fails {with_rb_length "XRf1 a b vss r L=1\n" 2} {"no XRb"}
    expect {[regexp -all {L=6.6} [with_rb_length $text 6.6]] == 5} "not five segments lengthened"
    fails {read_text [file join $::folder absent.spice]} {"no file"}
}

case hand_model_refuses_bad_input {
    set path [netlist_copy no_rb [regsub -line -all {^XRb\d+ [^\n]*\n} [read_text build/driver/txdriver.spice] {}]]
    fails {gate_figures $::ss $path} {"no XRb"}
    set good {rb_ohm 14000 rf_ohm 11000 cp_f 1.16e-12 cn_f 1.13e-12 id_a 3.9e-4 gm_s 4e-3 swing_v 1.07}
    by_hand $good
    fails {by_hand [dict remove $good gm_s]} {"no gm_s"}
    fails {by_hand [dict replace $good cp_f fast]} {"cp_f is fast"}
    fails {by_hand [dict replace $good rf_ohm 20000]} {"does not hold"}
    fails {near_hand slow 50} {"not a time"}
}

run_cases $misses
