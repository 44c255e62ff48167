# Tests of the loss breakdown (driver/loss.tcl), run after make loss

source [file join [file dirname [info script]] harness.tcl]
source driver/loss.tcl

set folder [file join $root build tests driver_loss]
file delete -force $folder
file mkdir $folder

proc made {} {
    foreach run {extracted schematic} {
        foreach name {run.sp cells.spice run.log} {
            expect {[file isfile build/loss/$run/$name]} "no build/loss/$run/$name: run make loss first"
        }
    }
}

# Copies of the runs of make loss in a folder of the case's own, with the
# gain_db of each run.log moved by the offset given in dB; returns the folder
proc runs {name {extracted_offset 0} {schematic_offset 0}} {
    made
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    foreach run {extracted schematic} offset [list $extracted_offset $schematic_offset] {
        file copy build/loss/$run [file join $path $run]
        if {$offset != 0} {
            set gain [expr {[loss::signoff_gain build/loss/$run] + $offset}]
            edit [file join $path $run run.log] {^gain_db = .*$} "gain_db = [format %.10e $gain]"
        }
    }
    return $path
}

# One regsub on a file, which must match once
proc edit {path pattern replacement} {
    set text [pool::read_file $path]
    expect {[regsub -line $pattern $text $replacement text] == 1} "'$pattern' is not in $path once"
    pool::write $path $text
}

# Stand-in pool
#
# The cases that call main in this process run no ngspice. pool::run keeps the
# jobs handed to it and then stops main, or, with ::answers set, gives every
# job the gain set for its name (or the default) so that main reaches its
# check against signoff.
set handed {}
set answers {}

proc pool::run {jobs args} {
    lappend ::handed {*}$jobs
    if {![dict size $::answers]} {
        error "stand-in pool was handed [llength $jobs] decks"
    }
    set results {}
    foreach job $jobs {
        lassign $job name folder
        set gain [dict get $::answers default]
        if {[dict exists $::answers $name]} {
            set gain [dict get $::answers $name]
        }
        dict set results $name [dict create status ok log "idd_ma = 0.4\ngain_db = $gain\n" folder $folder]
    }
    return $results
}

proc dry_main {runs {answers {}}} {
    set ::handed {}
    set ::answers $answers
    loss::main [file join $runs extracted] [file join $runs schematic] [file join $runs copies]
}

# Answers that agree with signoff's own runs
proc agreeing {runs} {
    return [dict create default 9.0 \
                layout-extracted [loss::signoff_gain [file join $runs extracted]] \
                schematic [loss::signoff_gain [file join $runs schematic]]]
}

# Nets and kinds of resistor

case net_of_a_node {
    foreach {node net} {
        gn__label0xt6 gn
        gp gp
        vss__label5xn660 vss
        net_28_51_32_74 resistor
        net_38_6_28_195__a_7720_5639t0 resistor
        gnd__label0xt1 gnd
    } {
        expect {[loss::net $node] eq $net} "$node is on [loss::net $node], not $net"
    }
}

# Each pair of nodes must be of the kind given
proc classified {classify pairs} {
    foreach {a b kind} $pairs {
        set found [loss::$classify $a $b]
        expect {$found eq $kind} "$a to $b is $found, not $kind"
    }
}

case kind_of_resistor {
    classified kind_of_resistor {
        gn gn__label0xt0 gate
        gp__label1xt0 gp__label1xn1 gate
        out out__label2xt0 terminal
        sn__label7xt0 sn terminal
        vdd vdd__label6xt0 terminal
        vss__label5xt0 vss terminal
        bias bias__label3xt0 resistor
        rs rs__label8xt2 resistor
        net_38_6_28_195 net_38_6_28_195__a_7720_5639t0 resistor
        in in__label4xt0 other
        en en__label9xt0 other
        gn__label0xt1 out__label2xt1 other
        net_38_6_28_195__a_7720_5639t0 gn__label0xt2 other
        bias__label3xt1 sn__label7xt1 other
        out__label2xt2 sn__label7xt2 other
        bias__label3xt2 rs__label8xt3 other
    }
}

# Strip

# Lines of tests/cases/loss_strip.spice that each kind changes, with what
# they become ({} for a line removed)
set strip_answers {
    gate {
        "Rw1 gn gn__label0xt0 12.5" "Rw1 gn gn__label0xt0 1e-3"
        "Rw2 gn__label0xt0 gn__label0xn3 7.1" "Rw2 gn__label0xt0 gn__label0xn3 1e-3"
        "Rw3 gp__label1xt0 gp 9.3" "Rw3 gp__label1xt0 gp 1e-3"
        "rw15 gp__label1xt0 gp__label1xn1 4.0" "rw15 gp__label1xt0 gp__label1xn1 1e-3"
    }
    terminal {
        "Rw4 out out__label2xt0 3.2" "Rw4 out out__label2xt0 1e-3"
        "Rw5 sn__label7xt0 sn 2.2" "Rw5 sn__label7xt0 sn 1e-3"
        "Rw6 vdd vdd__label6xt0 0.8" "Rw6 vdd vdd__label6xt0 1e-3"
        "Rw7 vss__label5xt0 vss 0.6" "Rw7 vss__label5xt0 vss 1e-3"
    }
    resistor {
        "Rw8 bias bias__label3xt0 4.4" "Rw8 bias bias__label3xt0 1e-3"
        "Rw9 rs rs__label8xt2 85.2606" "Rw9 rs rs__label8xt2 1e-3"
        "Rw10 net_38_6_28_195 net_38_6_28_195__a_7720_5639t0 108.267"
        "Rw10 net_38_6_28_195 net_38_6_28_195__a_7720_5639t0 1e-3"
    }
    wiring {
        "Cw0 gn__label0xt0 vss 2.1e-15" {}
        "Cw1 out vss 5.12015e-15" {}
        "cw2 gp__label1xt0 out__label2xt1 1.6e-15" {}
    }
    junction {
        "X1 out__label2xt0 gn__label0xt0 sn__label7xt0 vss__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15"
        "X1 out__label2xt0 gn__label0xt0 sn__label7xt0 vss__label5xt0 sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.15"
        "X2 vdd__label6xt0 gp__label1xt0 out__label2xt1 vdd__label6xt1 sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.15"
        "X2 vdd__label6xt0 gp__label1xt0 out__label2xt1 vdd__label6xt1 sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=3 l=0.15"
    }
}

# The changed lines of the answers given, each with what it becomes
proc changes_of {answers keys} {
    set changes {}
    foreach key $keys {
        set changes [dict merge $changes [dict get $answers $key]]
    }
    return $changes
}

proc strip_cells {} {
    return [pool::read_file tests/cases/loss_strip.spice]
}

# The hand-written extraction, stripped of the kinds given, must differ from
# its source in exactly the lines of their answers
proc strip_gives {kinds} {
    set changes [changes_of $::strip_answers $kinds]
    set cells [strip_cells]
    set expected {}
    foreach line [split $cells \n] {
        if {![dict exists $changes $line]} {
            lappend expected $line
        } elseif {[dict get $changes $line] ne ""} {
            lappend expected [dict get $changes $line]
        }
    }
    set lines [split [loss::strip $cells $kinds] \n]
    foreach want $expected got $lines {
        expect {$got eq $want} "stripped of $kinds, '$got' where '$want' belongs"
    }
}

foreach kind {gate terminal resistor wiring junction} {
    case strip_$kind [list strip_gives $kind]
}

case strip_parasitics {
    strip_gives {gate terminal resistor wiring}
}

case strip_every_kind {
    strip_gives {gate terminal resistor wiring junction}
}

case strip_nothing {
    expect {[loss::strip [strip_cells] {}] eq [strip_cells]} "the copy without kinds differs from its source"
}

case strip_unknown_kind {
    fails {loss::strip [strip_cells] {gate lumped}} {"unknown kind" lumped}
}

case strip_kind_absent {
    foreach kind {gate terminal resistor wiring junction} {
        set lines {}
        foreach line [split [strip_cells] \n] {
            if {![dict exists $::strip_answers $kind $line]} {
                lappend lines $line
            }
        }
        fails {loss::strip [join $lines \n] $kind} [list "no $kind parasitic"]
    }
}

case strip_garbled_values {
    foreach line {
        "Rw16 gn gn__label0xt4 abc"
        "Rw16 gn gn__label0xt4 1.2.3"
        "Rw16 gn gn__label0xt4 12,5"
        "Rw16 gn gn__label0xt4"
        "Rw16 gn gn__label0xt4 12.5 0.1"
        "Cw3 out vss abc"
        "Cw3 out vss"
    } {
        set cells [string map [list "\n.ends" "\n$line\n.ends"] [strip_cells]]
        foreach kinds {{} {gate terminal resistor wiring}} {
            fails {loss::strip $cells $kinds} [list unreadable $line]
        }
    }
}

# Magic writes its values with %g, which gives nan or inf for a degenerate one
case strip_refuses_nan_and_inf {
    foreach line {"Rw16 gn gn__label0xt4 nan" "Rw16 gn gn__label0xt4 -nan" "Cw3 out vss inf"} {
        set cells [string map [list "\n.ends" "\n$line\n.ends"] [strip_cells]]
        expect {[catch {loss::strip $cells {}} message]} "strip takes '$line'"
        expect {[string first "unreadable parasitic: $line" $message] >= 0} "message: $message"
    }
}

# Gate fets without drain and source areas leave the junction kind nothing to
# remove
case strip_junction_needs_areas {
    regsub -all { (ad|as|pd|ps)=\S+} [strip_cells] {} cells
    expect {[catch {loss::strip $cells junction} message]} "strip takes gate fets without areas as junctions removed"
    expect {[string first "no junction parasitic" $message] >= 0} "message: $message"
}

# Parts of the wiring capacitance

case kind_of_capacitor {
    classified kind_of_capacitor {
        out__label2xt0 vss output
        vdd__label6xt0 out output
        out sn__label7xt0 output
        out in__label4xt0 output
        gn__label0xt0 out__label2xt1 miller
        out gp__label1xt0 miller
        gn__label0xt0 vss gate
        sn__label7xt0 gn gate
        gp__label1xt0 vdd__label6xt0 gate
        gn__label0xt0 gp__label1xt0 gate
        gn__label0xt0 in__label4xt0 other
        in gp other
        vdd vss other
        en__label9xt0 sn other
    }
}

# Each part removes its own capacitor of the hand-written extraction
case strip_wiring_parts {
    foreach {kind line} {
        wiring_gate "Cw0 gn__label0xt0 vss 2.1e-15"
        wiring_output "Cw1 out vss 5.12015e-15"
        wiring_miller "cw2 gp__label1xt0 out__label2xt1 1.6e-15"
    } {
        set cells [strip_cells]
        set lines [split [loss::strip $cells $kind] \n]
        set expected [lsearch -all -inline -not -exact [split $cells \n] $line]
        expect {$lines eq $expected} "$kind removed [expr {[llength [split $cells \n]] - [llength $lines]}] lines, not '$line' alone"
    }
}

case strip_wiring_part_absent {
    set cells [string map [list "cw2 gp__label1xt0 out__label2xt1 1.6e-15\n" ""] [strip_cells]]
    fails {loss::strip $cells wiring_miller} {"no wiring_miller parasitic"}
}

# The sums by net, by hand from the three capacitors
case capacitance_sums {
    set sums [loss::capacitance [strip_cells]]
    foreach {net far value} {
        gn ground 2.1 gn out 0 gn in 0 gn gate 0
        gp out 1.6 gp ground 0
        out ground 5.12015 out gate 1.6 out in 0
    } {
        set found [dict get $sums $net $far]
        expect {abs($found - $value) < 1e-9} "$net to $far is $found fF, not $value"
    }
}

case capacitance_garbled {
    set cells [string map [list "\n.ends" "\nCw3 out vss nan\n.ends"] [strip_cells]]
    fails {loss::capacitance $cells} {unreadable "Cw3 out vss nan"}
}

# Candidates

# Lines of tests/cases/loss_candidates.spice that each part changes, with
# what they become; spaces around = are ignored
set fingers {pfet 20 reference 3}
set candidate_answers {
    gate {
        ".param rg_finger_n=534 rg_finger_p=830" ".param rg_finger_n=1e-3 rg_finger_p=1e-3"
    }
    contact {
        ".param rc_n=157 rc_p=480" ".param rc_n=1e-3 rc_p=1e-3"
    }
    wiring {
        ".param c_wire=0.29f" ".param c_wire=0"
        ".param c_gate_n=0.22f c_gate_p=0.17f" ".param c_gate_n=0 c_gate_p=0"
        ".param c_miller_n=0.048f c_miller_p=0.026f" ".param c_miller_n=0 c_miller_p=0"
    }
    heads {
        ".param r_heads=0.049" ".param r_heads=1e-7"
    }
    junction {
        "+ ad={0.14*w} as={0.14*w} pd={w+0.28*nf} ps={w+0.28*nf}" "+ ad=0 as=0 pd=0 ps=0"
    }
    drawn {
        ".param nf={w/4}" ".param nf=20"
        "Xmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l=0.15"
        "Xmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l=0.15 nf=3"
    }
}

proc candidate_text {} {
    return [pool::read_file tests/cases/loss_candidates.spice]
}

proc candidates_give {parts} {
    set changes [changes_of $::candidate_answers $parts]
    set text [candidate_text]
    set lines [split [loss::candidates $text $parts $::fingers] \n]
    set source [split $text \n]
    expect {[llength $lines] == [llength $source]} "[llength $lines] lines for [llength $source] with $parts removed"
    foreach line $source got $lines {
        set want $line
        if {[dict exists $changes $line]} {
            set want [dict get $changes $line]
        }
        regsub -all {\s*=\s*} $got = got
        expect {$got eq $want} "with $parts removed, '$got' where '$want' belongs"
    }
}

foreach part {gate contact wiring heads junction drawn} {
    case candidates_$part [list candidates_give $part]
}

case candidates_bare {
    candidates_give {gate contact wiring heads}
}

case candidates_drawn_bare {
    candidates_give {gate contact wiring heads drawn}
}

case candidates_pick_unchanged {
    expect {[loss::candidates [candidate_text] {} $::fingers] eq [candidate_text]} "the pick's copy differs from its source"
}

case candidates_unknown_part {
    fails {loss::candidates [candidate_text] {gate layout} $::fingers} {"unknown part" layout}
}

case candidates_part_absent {
    foreach part {gate contact wiring heads junction drawn} {
        set lines {}
        foreach line [split [candidate_text] \n] {
            if {![dict exists $::candidate_answers $part $line]} {
                lappend lines $line
            }
        }
        fails {loss::candidates [join $lines \n] $part $::fingers} [list "$part part"]
    }
}

# A part that the candidates hold only some of must fail as well, because the
# copy would keep the rest of the allowance under that part's name
case candidates_part_in_half {
    foreach {part missing} {
        gate {" rg_finger_p=830" ""}
        contact {" rc_p=480" ""}
        wiring {".param c_miller_n=0.048f c_miller_p=0.026f\n" ""}
        drawn {"Xmr bias bias vdd vdd" "Xmref bias bias vdd vdd"}
    } {
        set text [string map $missing [candidate_text]]
        expect {[catch {loss::candidates $text $part $::fingers} message]} \
            "the $part part is taken without '[string trim [lindex $missing 0]]'"
        expect {[string first "$part part" $message] >= 0} "message: $message"
    }
}

case candidates_of_the_study {
    set text [pool::read_file sizing/candidates.spice]
    foreach part {gate contact wiring heads junction drawn} {
        set copy [loss::candidates $text $part {pfet 20 reference 2}]
        expect {$copy ne $text} "removing $part leaves sizing/candidates.spice as it is"
    }
}

# Schematic fingers

proc schematic_cells {} {
    return [pool::read_file tests/cases/loss_schematic.spice]
}

case fingers_of_the_schematic {
    set fingers [loss::schematic_fingers [schematic_cells]]
    expect {$fingers eq {pfet 20 reference 3}} "fingers $fingers"
}

case fingers_device_missing {
    foreach {pattern words} {
        {^XMPA .*\n} {XMPA nf}
        {^XMREF .*\n} {XMREF nf}
        {^(XMPA .*) nf=20} {XMPA nf}
        {^(XMREF .*) nf=3} {XMREF nf}
    } {
        set cells [schematic_cells]
        expect {[regsub -line $pattern $cells {\1} cells] == 1} "'$pattern' is not in the schematic"
        fails {loss::schematic_fingers $cells} $words
    }
}

# Decks

proc signoff_deck {} {
    made
    return [pool::read_file build/loss/extracted/run.sp]
}

case deck_of_a_copy {
    set source [signoff_deck]
    set deck [loss::deck $source /copies/cells/layout-gate.spice]
    expect {[regexp -all -line {^\.include /copies/cells/layout-gate\.spice$} $deck] == 1} "no include of the copy: $deck"
    expect {![regexp -line {^\.include cells\.spice$} $deck]} "still includes cells.spice"
    expect {[regexp -all -line {^\.control$} $deck] == 1 && [regexp -all -line {^\.endc$} $deck] == 1} "not one control block: $deck"
    foreach line {op "print idd_ma" "ac lin 1 1.4g 1.4g" "let gain_db = db(v(out) / v(in))" "print gain_db"} {
        expect {[lsearch -exact [split $deck \n] $line] >= 0} "no line '$line' in: $deck"
    }
    expect {[string first "ac dec" $deck] < 0} "signoff's sweep is still in: $deck"

    # everything ahead of the control block as signoff had it
    set head [string range $source 0 [string first .control $source]-1]
    regsub -line {^\.include cells\.spice$} $head {.include /copies/cells/layout-gate.spice} head
    expect {[string first $head $deck] == 0} "the deck ahead of its control block differs from signoff's"
    expect {[regexp -line {^Xdut in out en vdd 0 txdriver$} $deck]} "the driver is not the device under test"
}

case deck_with_instance {
    set instance [loss::pick_instance]
    expect {[string match "Xdut in out vdd en 0 drv_psplit *" $instance]} "instance $instance"
    set deck [loss::deck [signoff_deck] /copies/cells/study-pick.spice $instance]
    set found [regexp -all -inline -line {^Xdut .*$} $deck]
    expect {$found eq [list $instance]} "device under test $found"
}

case deck_garbled {
    set source [signoff_deck]
    foreach {deck words} [list \
            [string map [list ".include cells.spice\n" ""] $source] {cells.spice} \
            [regsub {\.control\n.*\.endc\n} $source ""] {"control block"} \
            [regsub {\.endc\n} $source ""] {"control block"}] {
        fails {loss::deck $deck /copies/cells/layout-gate.spice} $words
    }
    set deck [string map [list "\nXdut " "\nXdriver "] $source]
    fails {loss::deck $deck /copies/cells/study-pick.spice [loss::pick_instance]} {Xdut}
}

# A second include or device under test would stay as signoff wrote it
case deck_refuses_two_includes_or_duts {
    set source [signoff_deck]
    set deck [string map [list ".include cells.spice\n" ".include cells.spice\n.include cells.spice\n"] $source]
    expect {[catch {loss::deck $deck /copies/cells/layout-gate.spice} message]} "a deck with cells.spice included twice is taken"
    expect {[string first "cells.spice once" $message] >= 0} "message: $message"

    set deck [string map [list "\nXdut " "\nXdut in out en vdd 0 txdriver\nXdut "] $source]
    expect {[catch {loss::deck $deck /copies/cells/study-pick.spice [loss::pick_instance]} message]} "a deck with two Xdut lines is taken"
    expect {[string first "Xdut" $message] >= 0} "message: $message"
}

# Gain of signoff's runs

case signoff_gain_read {
    set run [file join $::folder signoff_gain]
    file mkdir $run
    pool::write [file join $run run.log] "No. of Data Rows : 6\ngain_db = 8.7318927623e+00\ngain_band_min_db = 8.70e+00\n"
    set gain [loss::signoff_gain $run]
    expect {$gain == 8.7318927623} "gain $gain"
}

case signoff_gain_missing_or_garbled {
    set run [file join $::folder signoff_gain_garbled]
    file mkdir $run
    fails {loss::signoff_gain $run} {run.log}
    foreach text {"gain_band_min_db = 8.70e+00\n" "gain_db = n/a\n" "gain_db\n"} {
        pool::write [file join $run run.log] $text
        fails {loss::signoff_gain $run} {run.log gain_db}
    }
}

# Main without ngspice

case main_missing_input {
    foreach run {extracted schematic} {
        foreach name {run.sp cells.spice} {
            set runs [runs missing_input]
            file delete [file join $runs $run $name]
            fails {dry_main $runs} [list $run $name]
            expect {![llength $::handed]} "decks were run without $run/$name"
        }
    }
}

case main_missing_or_garbled_run_log {
    foreach run {extracted schematic} {
        set runs [runs missing_log]
        set answers [agreeing $runs]
        file delete [file join $runs $run run.log]
        fails {dry_main $runs $answers} [list $run run.log]

        set runs [runs garbled_log]
        edit [file join $runs $run run.log] {^gain_db = .*$} {gain_db = n/a}
        fails {dry_main $runs $answers} [list $run gain_db]
    }
}

case main_hands_every_copy_to_pool {
    set runs [runs every_copy]
    fails {dry_main $runs} {stand-in}
    set copies [file normalize [file join $runs copies]]
    set cells [file join $copies cells]

    set names {}
    foreach {name kinds} $loss::layout_copies {
        lappend names layout-$name
    }
    lappend names schematic
    foreach {name parts} $loss::study_copies {
        lappend names study-$name
    }
    set handed {}
    foreach job $::handed {
        lappend handed [lindex $job 0]
    }
    expect {$handed eq $names} "handed $handed"

    foreach job $::handed {
        lassign $job name job_folder deck
        expect {[file normalize $job_folder] eq [file join $copies $name]} "$name runs in $job_folder"
        set includes [lsearch -all -inline -glob [regexp -all -inline -line {^\.include .*$} $deck] "*/cells/*"]
        expect {$includes eq [list ".include [file join $cells $name.spice]"]} "$name includes $includes"
        expect {[file isfile [file join $cells $name.spice]]} "no copy $name.spice"
        set instance "Xdut in out en vdd 0 txdriver"
        if {[string match study-* $name]} {
            set instance [loss::pick_instance]
        }
        expect {[regexp -all -inline -line {^Xdut .*$} $deck] eq [list $instance]} "$name has another device under test"
    }

    # unchanged copies
    foreach {name source} [list layout-extracted [file join $runs extracted cells.spice] \
                               schematic [file join $runs schematic cells.spice] \
                               study-pick sizing/candidates.spice] {
        set copy [pool::read_file [file join $cells $name.spice]]
        expect {[string trimright $copy] eq [string trimright [pool::read_file $source]]} "$name.spice differs from $source"
    }
}

# The case's copies of the runs are given as main's own folder. main must
# refuse it and leave the runs as they were, because it empties that folder.
case main_keeps_runs_inside_its_folder {
    set runs [runs inside_folder]
    set ::handed {}
    set ::answers {}
    set status [catch {loss::main [file join $runs extracted] [file join $runs schematic] $runs} message]
    expect {[file isfile [file join $runs extracted run.sp]] && [file isfile [file join $runs schematic cells.spice]]} \
        "main deleted the runs it was given ($message)"
    expect {$status == 1 && ![llength $::handed]} "main ran its decks in a folder holding its runs"
}

# Runs at two points: the schematic run at 27 C beside the extracted one at -40 C
case main_refuses_runs_at_two_points {
    set runs [runs two_points]
    set deck [file join $runs schematic run.sp]
    edit $deck {^\.temp -40\.0$} {.temp 27.0}
    edit $deck {^(\* run at .*), -40 C,} {\1, 27 C,}
    catch {dry_main $runs} message
    expect {![llength $::handed]} "the decks were run for runs at two points ($message)"
}

# Main with ngspice

proc loss_command {runs} {
    return [command [info nameofexecutable] driver/loss.tcl [file join $runs extracted] \
                [file join $runs schematic] [file join $runs copies]]
}

# Tables of main's output: a dict of title to a dict of copy to
# {idd_ma gain_db change_db}
proc tables {output} {
    set tables {}
    set title ""
    foreach line [split $output \n] {
        if {[regexp {^\S} $line]} {
            set title $line
        } elseif {[regexp {^  (\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> copy idd gain change] && $copy ne "copy"} {
            foreach value [list $idd $gain $change] {
                expect {[string is double -strict $value]} "'$value' in: $line"
            }
            dict set tables $title $copy [list $idd $gain $change]
        }
    }
    return $tables
}

case main_usage {
    lassign [command [info nameofexecutable] driver/loss.tcl build/loss/extracted build/loss/schematic] code output
    expect {$code == 2} "exit code $code: $output"
    expect {[string match "usage: *" $output]} "no usage: $output"
}

case main_passes_0.009_dB_off {
    set runs [runs near_agreement 0.009 -0.009]
    lassign [loss_command $runs] code output
    expect {$code == 0} "exit code $code: $output"

    set tables [tables $output]
    expect {[dict size $tables] == 2} "[dict size $tables] tables in: $output"
    lassign [dict keys $tables] layout study
    set names [dict keys $loss::layout_copies]
    lappend names schematic
    expect {[dict keys [dict get $tables $layout]] eq $names} "layout rows [dict keys [dict get $tables $layout]]"
    expect {[dict keys [dict get $tables $study]] eq [dict keys $loss::study_copies]} "study rows [dict keys [dict get $tables $study]]"
    foreach {table copy} [list $layout extracted $study pick] {
        set change [lindex [dict get $tables $table $copy] 2]
        expect {$change == 0} "$copy changes by $change"
    }
    foreach {copy run} {extracted extracted schematic schematic} {
        set gain [lindex [dict get $tables $layout $copy] 1]
        set theirs [loss::signoff_gain build/loss/$run]
        expect {abs($gain - $theirs) < 0.001} "$copy gives $gain dB, signoff $theirs dB"
    }

    # nothing beside the decks that ngspice could take for a kit include
    foreach job_folder [glob -type d [file join $runs copies *]] {
        if {[file tail $job_folder] eq "cells"} {
            continue
        }
        set files [lsort [glob -nocomplain -tails -directory $job_folder * .*]]
        set files [lsearch -all -inline -not -regexp $files {^\.\.?$}]
        expect {$files eq {.spiceinit deck.sp run.log}} "[file tail $job_folder] holds $files"
    }
}

case main_refuses_extracted_0.011_dB_off {
    lassign [loss_command [runs extracted_off -0.011]] code output
    expect {$code == 1} "exit code $code: $output"
    expect {[regexp {(?n)^loss: layout-extracted gives .* in signoff's run$} $output]} "no agreement message: $output"
}

case main_refuses_schematic_0.011_dB_off {
    lassign [loss_command [runs schematic_off 0 0.011]] code output
    expect {$code == 1} "exit code $code: $output"
    expect {[regexp {(?n)^loss: schematic gives .* in signoff's run$} $output]} "no agreement message: $output"
}

run_cases
