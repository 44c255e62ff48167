# Tests of the process draw (benches/mc.tcl) and its list's generator
# (benches/process_list.tcl)

source [file join [file dirname [info script]] harness.tcl]
source benches/mc.tcl

set misses {}

set folder [file normalize build/tests/driver_mc]
file delete -force $folder
file mkdir $folder
set kit [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous]
set devices [file normalize tests/cases/mc_two_devices.sp]
set device_figures {n1_ua n2_ua p1_ua p2_ua r1_ohm r2_ohm c1_pf c2_pf}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One sample as signoff runs it: a header with mismatch on or off and the
# seed, the draw, and ngspice on DECK. Returns the sample's folder.
proc sample {name seed mismatch {deck {}} {list {}}} {
    global env
    set header [kit_header {process tt res typical cap typical} 27 1.62]
    set header [string map [list ".param MC_MM_SWITCH=0\n" ".param MC_MM_SWITCH=$mismatch\n" \
        ".option seed=1 " ".option seed=$seed "] $header]
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    pool::write [file join $run header.spice] $header
    array set env [list SIGNOFF_HEADER [file join $run header.spice] SIGNOFF_NETLIST /dev/null \
        SIGNOFF_DIR $run SIGNOFF_SEED $seed]
    set draw::deck [expr {$deck eq "" ? $::devices : $deck}]
    set draw::list [expr {$list eq "" ? "benches/process.list" : $list}]
    set draw::figures $::device_figures
    draw::main
    return $run
}

proc figures {run} {
    set values [pool::values [read_text [file join $run ngspice.log]]]
    foreach name $::device_figures {
        expect {[dict exists $values $name]} "$run printed no $name"
    }
    return $values
}

# The value each term of the kit took in a sample's copies of the kit files
proc drawn_values {run} {
    set values [dict create]
    foreach key {fet res cap} {
        foreach {line name value} [regexp -all -inline -line \
                {^\.param (\w+) = \{([^+]+)\+corner_factor} [read_text [file join $run process_$key.spice]]] {
            dict set values $name $value
        }
    }
    foreach {line name value} [regexp -all -inline -line {^\+ (\w+_mc) = (\S+)$} \
            [read_text [file join $run process_global.spice]]] {
        dict set values $name $value
    }
    return $values
}

proc sigma {numbers} {
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set sum 0.0
    foreach number $numbers {
        set sum [expr {$sum + ($number - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Every term that the kit's files spread must show the kit's sigma over the
# samples, within 35 % (three standard errors of a sigma from 40 samples)
proc spread_matches_kit {runs} {
    set samples [lmap run $runs {drawn_values $run}]
    foreach line [process::terms $::kit] {
        lassign $line name key nominal kind sigma
        set values {}
        foreach sample $samples {
            expect {[dict exists $sample $name]} "$name is in no copy of the kit's files"
            lappend values [dict get $sample $name]
        }
        switch -- $kind {
            absolute {set seen [sigma $values]}
            relative {set seen [expr {[sigma $values] / $nominal}]}
            lognormal {set seen [sigma [lmap value $values {expr {log($value / $nominal)}}]]}
        }
        expect {$seen > 0.65 * $sigma && $seen < 1.35 * $sigma} "$name spreads by $seen over [llength $runs] samples, the kit by $sigma"
    }
}

# The list without one term
proc list_without {name} {
    set text [read_text benches/process.list]
    expect {[regsub -line "^$name .*\\n" $text {} text] == 1} "the list has no line for $name"
    set path [file join $::folder without_$name.list]
    pool::write $path $text
    return $path
}

# Two devices of each kind in one deck

case process_equal_within_sample {
    set seen {}
    foreach seed {1 2 3} {
        set values [figures [sample off_$seed $seed 0]]
        foreach {one two} {n1_ua n2_ua p1_ua p2_ua r1_ohm r2_ohm c1_pf c2_pf} {
            expect {[dict get $values $one] == [dict get $values $two]} "seed $seed without mismatch: $one [dict get $values $one], $two [dict get $values $two]"
        }
        lappend seen $values
    }
    foreach name {n1_ua p1_ua r1_ohm c1_pf} {
        set numbers [lmap values $seen {dict get $values $name}]
        expect {[llength [lsort -unique -real $numbers]] == 3} "$name is the same in two samples: $numbers"
    }
}

case mismatch_differs {
    foreach seed {1 2 3} {
        set values [figures [sample on_$seed $seed 1]]
        foreach {one two} {n1_ua n2_ua p1_ua p2_ua r1_ohm r2_ohm c1_pf c2_pf} {
            expect {[dict get $values $one] != [dict get $values $two]} "seed $seed with mismatch: $one and $two are equal"
        }
    }
}

# The sheet resistance and the MIM density spread by the kit's 3.5 and 2.7 %
# in the simulated devices too, and every term of the kit's files as drawn
proc forty_runs {} {
    if {![info exists ::forty]} {
        set ::forty {}
        for {set seed 1} {$seed <= 40} {incr seed} {
            lappend ::forty [sample spread_$seed $seed 0]
        }
    }
    return $::forty
}

case spread_over_40_seeds {
    set runs [forty_runs]
    spread_matches_kit $runs
    foreach {name kit} {r1_ohm 0.035 c1_pf 0.027} {
        set numbers [lmap run $runs {dict get [figures $run] $name}]
        set mean [expr {[tcl::mathop::+ {*}$numbers] / 40.0}]
        set seen [expr {[sigma $numbers] / $mean}]
        expect {$seen > 0.65 * $kit && $seen < 1.35 * $kit} "$name spreads by $seen, the kit's term by $kit"
    }
}

# A list that leaves out a term the kit spreads fails the sample
foreach name {sw_sky130_fd_pr__res_high_po_rs sw_cap_mim_ca sw_vth0_sky130_fd_pr__nfet_01v8_mc sw_vth0_sky130_fd_pr__pfet_01v8_mc} {
    case left_out_$name [list apply {{name} {
        fails {sample left_out 1 0 {} [list_without $name]} [list $name {does not draw}]
    }} $name]
}

# The spread check itself fails on a term left at its nominal
case spread_check_sees_a_constant {
    set runs {}
    foreach source [forty_runs] {
        set run [file join $::folder constant_[file tail $source]]
        file delete -force $run
        file copy $source $run
        set path [file join $run process_res.spice]
        set text [read_text $path]
        set nominal ".param sw_sky130_fd_pr__res_high_po_rs = \{325.0+"
        expect {[regsub -line {^\.param sw_sky130_fd_pr__res_high_po_rs = \{[^+]+\+} $text $nominal text] == 1} "no sheet resistance in $path"
        pool::write $path $text
        lappend runs $run
    }
    fails {spread_matches_kit $runs} {sw_sky130_fd_pr__res_high_po_rs}
}

case warning_fails_the_sample {
    set deck [file join $::folder warning.sp]
    pool::write $deck [string map [list "print c1_pf c2_pf" "print c1_pf c2_pf\necho Warning: planted by the test"] [read_text $::devices]]
    fails {sample warning 1 0 $deck} {Warning}
}

case error_fails_the_sample {
    set deck [file join $::folder error.sp]
    pool::write $deck [string map [list "Vr1 r1 0 1" "Vr1 r1 0 1 nonsense"] [read_text $::devices]]
    fails {sample error 1 0 $deck} {}
}

# The draw

case draw_repeats_per_seed {
    set terms [draw::terms benches/process.list]
    expect {[draw::draws $terms 7] eq [draw::draws $terms 7]} "seed 7 drew twice differently"
    expect {[draw::draws $terms 7] ne [draw::draws $terms 8]} "seeds 7 and 8 drew the same"
}

case draw_is_standard_normal {
    draw::seed 1
    set numbers {}
    for {set index 0} {$index < 20000} {incr index} {
        lappend numbers [draw::normal]
    }
    set mean [expr {[tcl::mathop::+ {*}$numbers] / 20000.0}]
    set spread [sigma $numbers]
    expect {abs($mean) < 0.03} "mean $mean"
    expect {abs($spread - 1) < 0.03} "sigma $spread"
}

# Neighbouring seeds must not give correlated first draws
case draw_seeds_independent {
    set firsts {}
    set seconds {}
    for {set seed 1} {$seed <= 200} {incr seed} {
        draw::seed $seed
        lappend firsts [draw::normal]
        draw::seed [expr {$seed + 1}]
        lappend seconds [draw::normal]
    }
    set product 0.0
    foreach one $firsts two $seconds {
        set product [expr {$product + $one * $two}]
    }
    set correlation [expr {$product / 200 / [sigma $firsts] / [sigma $seconds]}]
    expect {abs($correlation) < 0.25} "neighbouring seeds correlate by $correlation"
}

case draw_values_by_kind {
    expect {[draw::value absolute 0.006 0 2] == 0.012} "absolute"
    expect {abs([draw::value relative 0.035 325.0 1] - 336.375) < 1e-9} "relative"
    expect {abs([draw::value lognormal 0.12 1.0 1] - exp(0.12)) < 1e-12} "lognormal"
    fails {draw::value uniform 1 1 1} {uniform}
    fails {draw::seed -1} {seed}
    fails {draw::seed one} {seed}
}

case list_refused {
    set good [read_text benches/process.list]
    foreach {name change words} {
        fields {sw_polycd fet 0.0 absolute} {garbled}
        kind {sw_polycd fet 0.0 uniform 1.5e-09} {kind}
        key {sw_polycd wafer 0.0 absolute 1.5e-09} {file}
        sigma {sw_polycd fet 0.0 absolute -1} {sigma}
        word {sw_polycd fet zero absolute 1.5e-09} {{not a number}}
    } {
        set path [file join $::folder list_$name.list]
        expect {[regsub -line {^sw_polycd .*$} $good $change text] == 1} "no sw_polycd line"
        pool::write $path $text
        fails {draw::terms $path} $words
    }
    set path [file join $::folder list_twice.list]
    pool::write $path "$good\nsw_polycd fet 0.0 absolute 1.5e-09\n"
    fails {draw::terms $path} {twice}
    fails {draw::terms [file join $::folder absent.list]} {{no file}}
}

# The generator

case list_matches_its_generator {
    set path [file join $::folder process.list]
    lassign [command tclsh benches/process_list.tcl $path] code output
    expect {$code == 0} "the generator failed: $output"
    expect {[read_text $path] eq [read_text benches/process.list]} "benches/process.list differs from what benches/process_list.tcl writes now"
}

# A copy of the kit's folder with one file changed
proc kit_copy {name file change} {
    set copy [file join $::folder kit_$name]
    file delete -force $copy
    file mkdir $copy
    foreach path {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice} {
        file copy [file join $::kit $path] [file join $copy $path]
    }
    if {$change eq "delete"} {
        file delete [file join $copy $file]
    } else {
        set path [file join $copy $file]
        pool::write $path [apply [list text $change] [read_text $path]]
    }
    return $copy
}

case generator_refuses_bad_kit {
    fails {process::terms [kit_copy missing parameters_res_nom.spice delete]} {{no file} parameters_res_nom.spice}
    fails {process::terms [kit_copy unknown parameters_res_nom.spice {
        string map {GAUSS(0,0.035,1) UNIFORM(0,0.035,1)} $text
    }]} {sw_sky130_fd_pr__res_high_po_rs {unknown form}}
    fails {process::terms [kit_copy garbled parameters_cap_nom.spice {
        string map {"{2e-15+corner_factor*0.0}" "2e-15"} $text
    }]} {garbled parameters_cap_nom.spice}
    fails {process::terms [kit_copy sigma models_global.spice {
        regsub -line {^\*\s+vary sw_vth0_sky130_fd_pr__nfet_01v8_mc .*$} $text {} text
        set text
    }]} {sw_vth0_sky130_fd_pr__nfet_01v8_mc sigma}
    fails {process::terms [kit_copy empty parameters_fet_tt.spice {string cat ""}]} {empty}
    fails {process::terms [kit_copy no_terms parameters_fet_tt.spice {string cat "* no terms\n"}]} {{no Monte Carlo term}}
}

run_cases $misses
