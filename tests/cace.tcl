# Tests of the CACE testbenches, and of CI's one CACE run (make cace_ci)

source [file join [file dirname [info script]] harness.tcl]
source runner/run.tcl
package require yaml

set folder build/tests/cace
file delete -force $folder
file mkdir $folder

proc write_text {path text} {
    file mkdir [file dirname $path]
    pool::write $path $text
}

# xschem's netlist of a testbench, filled in and netlisted as the runner does
# it, with the driver's symbol made a primitive as CACE makes it
proc testbench_netlist {template} {
    set name [file rootname [file tail $template]]
    set work [file normalize [file join $::folder netlist $name]]
    file delete -force $work
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        set ::env(HOME) [file normalize [file join $::folder home]]
    }
    file mkdir [file join $::env(HOME) .xschem]
    set values [dict create corner tt temperature 27 vdd 1.8 iterations 1 \
        root $pool::root simpath $work filename $name N 0 \
        DUT_path [file normalize build/driver/txdriver.spice]]
    return [runner::netlist $work $name [runner::fill [pool::read_file $template] $values $template]]
}

# The circuit's element lines, continuations joined, names in lower case and
# the m=1 of xschem's resistors and capacitors dropped, in sorted order
proc elements {text} {
    set text [regsub -all {\n\+} $text " "]
    regsub {\*\*\*\* begin user architecture code.*\*\*\*\* end user architecture code} $text "" text
    set lines {}
    set control 0
    foreach line [split $text \n] {
        set line [string trim [regsub -all {\s+} $line " "]]
        if {[string match -nocase .control* $line]} {
            set control 1
        }
        if {$control || $line eq "" || [string index $line 0] in {* .}} {
            if {[string match -nocase .endc* $line]} {
                set control 0
            }
            continue
        }
        if {[regexp -nocase {^[rc]} $line]} {
            regsub { m=1$} $line "" line
        }
        set words [split $line " "]
        lappend lines [join [lreplace $words 0 0 [string tolower [lindex $words 0]]] " "]
    }
    return [lsort $lines]
}

proc same_circuit {template deck} {
    set drawn [elements [testbench_netlist $template]]
    set written [elements [pool::read_file $deck]]
    foreach line $written {
        expect {$line in $drawn} "$template lacks the line of $deck: $line"
    }
    foreach line $drawn {
        expect {$line in $written} "$template has a line that $deck lacks: $line"
    }
}

# The code block of a testbench, as text
proc measure_code {template} {
    set text [pool::read_file $template]
    expect {[regexp {C \{devices/code_shown\.sym\}[^\n]*name=measure[^\n]*value="(.*?)"\}} $text -> code]} \
        "$template has no code block named measure"
    return [string map {\\\{ \{ \\\} \} {\\"} {"}} $code]
}

# The figures that a testbench writes for CACE, in order
proc written_columns {template} {
    set code [measure_code $template]
    set echoes [regexp -all -inline -line {^echo \\?"(.*)\\?" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}\.data$} $code]
    expect {[llength $echoes] == 2} "$template does not write one data line for CACE"
    return [regexp -all -inline {\$&[\w.]+} [lindex $echoes 1]]
}

set templates [lsort [glob cace/templates/*.sch]]
set datasheet [yaml::yaml2dict [pool::read_file cace/txdriver.yaml]]

# The drawn testbenches

case "every testbench draws its deck's circuit" {
    expect {[llength $::templates] == 8} "[llength $::templates] testbenches, not eight"
    foreach template $::templates {
        same_circuit $template benches/[file rootname [file tail $template]].sp
    }
}

case "a testbench with another load fails the comparison" {
    set copy [file join $::folder changed ac.sch]
    set text [pool::read_file cace/templates/ac.sch]
    expect {[string first "value=0.25p" $text] >= 0} "ac.sch has no 0.25p load"
    write_text $copy [string map {value=0.25p value=0.5p} $text]
    fails {same_circuit $copy benches/ac.sp} {lacks cload 0.25p}
}

case "a testbench without the source resistor fails the comparison" {
    set copy [file join $::folder changed op.sch]
    set lines {}
    foreach line [split [pool::read_file cace/templates/op.sch] \n] {
        if {![string match "*name=Rsource*" $line]} {
            lappend lines $line
        }
    }
    write_text $copy [join $lines \n]
    fails {same_circuit $copy benches/op.sp} {lacks rsource}
}

# The measurement, written once

case "every testbench measures through its bench's control file" {
    foreach template $::templates {
        set name [file rootname [file tail $template]]
        set code [measure_code $template]
        set includes [regexp -all -inline -line {^\.include CACE\{root\}/(benches/\S+)$} $code]
        expect {[llength $includes] == 2 && [lindex $includes 1] eq "benches/control/$name.sp"} \
            "$template includes [lindex $includes 1], not benches/control/$name.sp"
        expect {[file isfile benches/control/$name.sp]} "no benches/control/$name.sp"
        set deck [pool::read_file benches/$name.sp]
        expect {[regexp -line "^\\.include benches/control/$name\\.sp\$" $deck]} "benches/$name.sp does not include its control file"

        # Only unit changes and the data line may follow the control file
        expect {[regexp {\.control\n(.*)\n\.endc} $code -> trailer]} "$template has no control lines of its own"
        foreach line [split $trailer \n] {
            expect {[regexp {^let cace_\w+ = [\w.]+ [*/] (1000|1e-6|1e-9|1e6)$} $line]
                || [string match "echo *" $line]} "$template measures on its own: $line"
        }
    }
}

case "every testbench writes the columns that the datasheet reads" {
    dict for {name parameter} [dict get $::datasheet parameters] {
        if {![dict exists $parameter tool ngspice]} {
            continue
        }
        set tool [dict get $parameter tool ngspice]
        set columns [written_columns cace/templates/[dict get $tool template]]
        expect {[llength $columns] == [llength [dict get $tool variables]]} \
            "$name reads [llength [dict get $tool variables]] columns, but [dict get $tool template] writes [llength $columns]"
    }
}

case "a testbench that writes a column less is caught" {
    set copy [file join $::folder changed ac.sch]
    write_text $copy [string map {{ $&cace_bw} {}} [pool::read_file cace/templates/ac.sch]]
    expect {[llength [written_columns $copy]] == 2} "the edit did not drop a column"
}

case "the symbol is what its generator writes from the schematic" {
    set path [file join $::folder txdriver.sym]
    lassign [command tclsh xschem/symbol.tcl xschem/txdriver.sch $path] code output
    expect {$code == 0} "xschem/symbol.tcl failed: $output"
    expect {[pool::read_file $path] eq [pool::read_file xschem/txdriver.sym]} "xschem/txdriver.sym differs from what xschem/symbol.tcl writes now"
}

case "the symbol's generator stops on a schematic without ports" {
    set path [file join $::folder noports.sch]
    write_text $path "v {xschem version=3.4.7 file_version=1.2}\n"
    lassign [command tclsh xschem/symbol.tcl $path [file join $::folder noports.sym]] code output
    expect {$code != 0 && [string first "has no ports" $output] >= 0} "no plain stop: $output"
}

# The Monte Carlo testbench's process draw

case "CACE's draw of a sample is the one that signoff's mc bench makes" {
    set cace [file join $::folder draw cace]
    lassign [command tclsh cace/draw.tcl tt 3 $cace] code output
    expect {$code == 0} "cace/draw.tcl failed: $output"
    expect {$output eq ".include [file normalize $cace]/process.spice"} "cace/draw.tcl printed '$output'"
    set text [pool::read_file [file join $cace process.spice]]
    expect {[string first ".param MC_MM_SWITCH=1\n" $text] >= 0} "mismatch is not on in CACE's models"

    set bench [file join $::folder draw bench]
    file mkdir $bench
    set interp [interp create]
    $interp eval [list cd [pwd]]
    $interp eval {source benches/mc.tcl}
    $interp eval [list draw::process [kit_header {process tt res typical cap typical} 27 1.62] $bench 3]
    interp delete $interp
    foreach name {process_fet.spice process_res.spice process_cap.spice process_global.spice draws.txt} {
        expect {[pool::read_file [file join $cace $name]] eq [pool::read_file [file join $bench $name]]} "$name differs between the two draws"
    }
}

case "CACE's draw stops on an unknown corner or a seed that is not whole" {
    lassign [command tclsh cace/draw.tcl nokit 3 [file join $::folder draw bad]] code output
    expect {$code != 0 && [string first "has no corner nokit" $output] >= 0} "no plain stop: $output"
    lassign [command tclsh cace/draw.tcl tt 3.0 [file join $::folder draw bad]] code output
    expect {$code != 0 && [string first "not a whole number" $output] >= 0} "no plain stop: $output"
}

# The report of both columns

source cace/report.tcl

proc summary_run {name text} {
    set run [file join $::folder report $name]
    write_text [file join $run parameters gain simulation_summary.csv] $text
    return $run
}

set gain_row [dict create name gain result gain_db unit dB tool ngspice sense min bound 7 fixed {vdd 1.62}]

case "the report takes the least gain, in either order" {
    foreach order {{9.5 8.5} {8.5 9.5}} {
        lassign $order first second
        set run [summary_run order "run,corner,temperature,gain_db\nrun_0,ss,-40,$first\nrun_1,tt,27,$second\n"]
        lassign [lindex [report::worst $::gain_row [report::points $run $::gain_row]] 0] point value
        expect {$value == 8.5} "worst gain $value from $order"
        expect {[report::where $point] eq [expr {$first == 8.5 ? "ss, -40 C, 1.62 V" : "tt, 27 C, 1.62 V"}]} "worst at [report::where $point]"
    }
}

case "the report takes the greatest current of a max row, in either order" {
    set row [dict create name gain result idd_ma unit mA tool ngspice sense max bound 3 fixed {}]
    foreach order {{0.0009 0.0008} {0.0008 0.0009}} {
        lassign $order first second
        set run [summary_run current "run,corner,idd_ma\nrun_0,ss,$first\nrun_1,ff,$second\n"]
        lassign [lindex [report::worst $row [report::points $run $row]] 0] point value
        expect {abs($value - 0.9) < 1e-9} "worst current $value mA from $order"
    }
}

case "the report reads CACE's collated lists" {
    set run [summary_run mc "run,iterations,sample_gain_db,gain_db\nrun_0,\"\[1.000, 2.000\]\",\"\[11.1, 11.7\]\",10.802\n"]
    set row [dict replace $::gain_row fixed {corner tt temperature 27 vdd 1.62}]
    lassign [lindex [report::points $run $row] 0] point value
    expect {$value == 10.802 && [report::where $point] eq "tt, 27 C, 1.62 V"} "read $value at [report::where $point]"
}

case "the report stops on a garbled or missing summary" {
    set run [summary_run garbled "run,corner,gain_db\nrun_0,ss,8.5,extra\n"]
    fails {report::points $run $::gain_row} {a line of 4 fields}
    set run [summary_run word "run,corner,gain_db\nrun_0,ss,high\n"]
    fails {report::points $run $::gain_row} {not a number}
    fails {report::points [file join $::folder report none] $::gain_row} {no file}
    set run [summary_run unit "run,corner,gain_db\nrun_0,ss,8.5\n"]
    fails {report::points $run [dict replace $::gain_row unit dBm]} {no scale for the unit dBm}
}

case "signoff's worse figure of a statistic row is taken, in either order" {
    set values [list [list gain_mc tt {vdd 1.62} 9.2] [list gain_mc tt {vdd 1.62} 10.7]]
    set point {corner tt temperature 27 vdd 1.62}
    expect {[report::signoff_at $values [dict replace $::gain_row name gain_mc] $point] == 9.2} "not the least of a min row"
    expect {[report::signoff_at [lreverse $values] [dict replace $::gain_row name gain_mc] $point] == 9.2} "not the least in the other order"
    expect {[report::signoff_at $values [dict replace $::gain_row name gain_mc sense max] $point] == 10.7} "not the greatest of a max row"
    fails {report::signoff_at $values [dict replace $::gain_row name gain_mc sense none] $point} {2 figures}
}

case "signoff's values are read whole or not at all" {
    set path [file join $::folder report values.csv]
    write_text $path "row,where,value,unit,netlist\ngain,ss_rc_high temp=-40 vdd=1.62,8.73,dB,layout\n"
    set values [report::signoff_values $path]
    expect {[report::signoff_at $values $::gain_row {corner ss_rc_high temperature -40 vdd 1.62}] == 8.73} "no figure at the point"
    expect {[report::signoff_at $values $::gain_row {corner ss_rc_high temperature 27 vdd 1.62}] eq ""} "a figure at another temperature"
    write_text $path "row,where,value,unit,netlist\ngain,ss_rc_high temp=-40 vdd=1.62,8.73,dB\n"
    fails {report::signoff_values $path} {unread line}
    write_text $path "row,value\n"
    fails {report::signoff_values $path} {signoff's header}
}

# CI's run: the supply current at tt on the schematic

proc ci_run {} {
    set runs [glob -nocomplain -type d build/cace/ci/RUN_*]
    expect {[llength $runs] == 1} "[llength $runs] CACE runs in build/cace/ci, not one (make cace_ci makes it)"
    return [lindex $runs 0]
}

case "CACE's supply current is signoff's on the schematic" {
    set run [file join [ci_run] parameters supply_current run_0]
    set data [string trim [pool::read_file [file join $run op_0.data]]]
    expect {[string is double -strict $data]} "CACE's data line is '$data', not one number"
    set cace [expr {$data * 1000}]

    lassign [command signoff sim signoff/txdriver.toml op --schematic --corner tt] code output
    expect {$code == 0} "signoff sim failed: $output"
    expect {[regexp -line {^op tt(?: [^:]*)?: idd_ma=(\S+)$} $output -> figure]} "signoff printed no idd_ma: $output"
    expect {abs($cace / $figure - 1) < 0.005} "CACE gives $cace mA and signoff $figure mA"
    puts "  CACE [format %.5f $cace] mA, signoff $figure mA"
}

case "CACE's summary passes the supply current" {
    set summary [pool::read_file [file join [ci_run] summary.md]]
    expect {[regexp -line {^\| Supply current .*\| +Pass} $summary]} "the supply current does not pass in $summary"
}

# DR17: the .spiceinit that CACE puts where it starts ngspice

proc binning_in {folder} {
    set deck [file join $folder binning.sp]
    write_text $deck [binning_deck]
    set home [file normalize [file join $::folder emptyhome]]
    file mkdir $home
    lassign [command env --chdir=$folder -u SPICE_USERINIT_DIR HOME=$home ngspice -b binning.sp] code output
    expect {$code == 0} "ngspice failed in $folder: $output"
    return $output
}

case "a 20-finger fet is binned per finger where CACE runs ngspice" {
    set run [file join [ci_run] parameters supply_current run_0]
    expect {[file isfile [file join $run .spiceinit]]} "CACE wrote no .spiceinit in $run"
    set copy [file join $::folder cacefolder]
    file mkdir $copy
    file copy -force [file join $run .spiceinit] $copy
    set binning [finger_binning [binning_in $copy]]
    puts "  bin [dict get $binning bin], ratio [format %.3f [dict get $binning ratio]]"
}

case "without hsa in that .spiceinit the fet is binned by its total width" {
    set run [file join [ci_run] parameters supply_current run_0]
    set copy [file join $::folder nohsa]
    file mkdir $copy
    set lines {}
    foreach line [split [pool::read_file [file join $run .spiceinit]] \n] {
        if {![string match "*ngbehavior*" $line]} {
            lappend lines $line
        }
    }
    write_text [file join $copy .spiceinit] [join $lines \n]
    fails {finger_binning [binning_in $copy]} {xwide is in bin}
}

run_cases {}
