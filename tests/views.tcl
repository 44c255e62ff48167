# Tests of the driver's symbol against its schematic, and of the testbench
# that places the symbol

source [file join [file dirname [info script]] harness.tcl]

set folder build/tests/views
file delete -force $folder
file mkdir $folder

proc symbol_check {schematic symbol} {
    return [command tclsh xschem/symbol.tcl check $schematic $symbol]
}

# A copy of a file in the test's folder, with each FROM replaced by its TO
proc changed {path name edits} {
    set copy [file join $::folder $name]
    pool::write $copy [edited [pool::read_file $path] $edits]
    return $copy
}

# A copy of a file without the lines that match each glob pattern; every
# pattern must match
proc without {path name patterns} {
    set lines [split [pool::read_file $path] \n]
    foreach pattern $patterns {
        set kept [lsearch -all -inline -not -glob $lines $pattern]
        expect {[llength $kept] < [llength $lines]} "no line of $path matches '$pattern'"
        set lines $kept
    }
    set copy [file join $::folder $name]
    pool::write $copy [join $lines \n]
    return $copy
}

# The check must exit 1 with exactly the problem lines given
proc rejected {result problems} {
    lassign $result code output
    expect {$code == 1} "exit code $code, not 1: $output"
    set lines [regexp -all -inline -line {^symbol: .*$} $output]
    expect {$lines eq [lmap problem $problems {string cat "symbol: " $problem}]} "the check printed: $output"
}

# The symbol's pins against the schematic's ports

case "the committed symbol's pins are the schematic's ports" {
    lassign [symbol_check xschem/txdriver.sch xschem/txdriver.sym] code output
    expect {$code == 0} "exit code $code: $output"
    expect {$output eq "xschem/txdriver.sym: pins in out en vdd vss, as in xschem/txdriver.sch"} "printed: $output"
}

case "a symbol without the pin en fails" {
    set symbol [without xschem/txdriver.sym no_en.sym {{B 5 * {name=en *}} {T {en} *}}]
    rejected [symbol_check xschem/txdriver.sch $symbol] \
        [list "$symbol: port en of the schematic has no pin on the symbol (missing)"]
}

case "a symbol with a pin that the schematic lacks fails" {
    set symbol [changed xschem/txdriver.sym bias.sym {
        "T {vss} 4 46 0 0 0.2 0.2 {}"
        "T {vss} 4 46 0 0 0.2 0.2 {}\nB 5 -112.5 57.5 -107.5 62.5 {name=bias dir=inout}\nT {bias} -85 56 0 0 0.2 0.2 {}"
    }]
    rejected [symbol_check xschem/txdriver.sch $symbol] \
        [list "$symbol: pin bias of the symbol is no port of the schematic (extra)"]
}

case "a symbol with en renamed fails, naming both names" {
    set symbol [changed xschem/txdriver.sym enable.sym {{name=en dir} {name=enable dir}}]
    rejected [symbol_check xschem/txdriver.sch $symbol] \
        [list "$symbol: pin 3 is en in the schematic but enable on the symbol (renamed)"]
}

case "a symbol with in and out swapped fails on their order" {
    set symbol [changed xschem/txdriver.sym swapped.sym {{name=in dir} {name=IN dir} {name=out dir} {name=in dir} {name=IN dir} {name=out dir}}]
    rejected [symbol_check xschem/txdriver.sch $symbol] \
        [list "$symbol: the pins are in the order out in en vdd vss on the symbol but in out en vdd vss in the schematic"]
}

case "a schematic with a port added fails against the committed symbol" {
    set schematic [changed xschem/txdriver.sch with_rs.sch {
        "C {devices/iopin.sym} -1080 -240 0 0 {name=p5 lab=vss}"
        "C {devices/iopin.sym} -1080 -240 0 0 {name=p5 lab=vss}\nC {devices/iopin.sym} -1080 -210 0 0 {name=p6 lab=rs}"
    }]
    rejected [symbol_check $schematic xschem/txdriver.sym] \
        [list "xschem/txdriver.sym: port rs of the schematic has no pin on the symbol (missing)"]
}

case "a schematic with vss renamed fails against the committed symbol" {
    set schematic [changed xschem/txdriver.sch gnd.sch {{{name=p5 lab=vss}} {{name=p5 lab=gnd}}}]
    rejected [symbol_check $schematic xschem/txdriver.sym] \
        [list "xschem/txdriver.sym: pin 5 is gnd in the schematic but vss on the symbol (renamed)"]
}

case "a missing symbol or schematic fails" {
    set absent [file join $::folder absent.sym]
    lassign [symbol_check xschem/txdriver.sch $absent] code output
    expect {$code == 1 && $output eq "symbol: no file $absent"} "exit code $code: $output"
    set absent [file join $::folder absent.sch]
    lassign [symbol_check $absent xschem/txdriver.sym] code output
    expect {$code == 1 && $output eq "symbol: no file $absent"} "exit code $code: $output"
}

case "a garbled symbol fails" {
    set symbol [changed xschem/txdriver.sym unnamed.sym {{{name=vdd dir=inout}} {{dir=inout}}}]
    lassign [symbol_check xschem/txdriver.sch $symbol] code output
    expect {$code == 1 && [string match "symbol: $symbol line 20: a garbled pin: B 5 *" $output]} "exit code $code: $output"

    set symbol [changed xschem/txdriver.sym twice.sym {
        "B 5 -112.5 17.5 -107.5 22.5 {name=en dir=inout}"
        "B 5 -112.5 17.5 -107.5 22.5 {name=en dir=inout}\nB 5 -112.5 57.5 -107.5 62.5 {name=en dir=inout}"
    }]
    lassign [symbol_check xschem/txdriver.sch $symbol] code output
    expect {$code == 1 && $output eq "symbol: $symbol: pin en given twice"} "exit code $code: $output"

    set symbol [file join $::folder header.sym]
    pool::write $symbol "v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n"
    lassign [symbol_check xschem/txdriver.sch $symbol] code output
    expect {$code == 1 && $output eq "symbol: $symbol has no pins"} "exit code $code: $output"

    set symbol [file join $::folder text.sym]
    pool::write $symbol "in out en vdd vss\n"
    lassign [symbol_check xschem/txdriver.sch $symbol] code output
    expect {$code == 1 && $output eq "symbol: $symbol is not an xschem file"} "exit code $code: $output"
}

case "a garbled schematic fails" {
    set schematic [changed xschem/txdriver.sch split.sch {{{name=p3 lab=en}} "{name=p3\nlab=en}"}]
    lassign [symbol_check $schematic xschem/txdriver.sym] code output
    expect {$code == 1 && [string match "symbol: $schematic: a pin whose attributes are not on its line: *" $output]} "exit code $code: $output"

    set schematic [changed xschem/txdriver.sch unlabelled.sch {{{name=p2 lab=out}} {{name=p2}}}]
    lassign [symbol_check $schematic xschem/txdriver.sym] code output
    expect {$code == 1 && [string match "symbol: $schematic: a pin without a label: *" $output]} "exit code $code: $output"
}

case "the check wants both files" {
    lassign [command tclsh xschem/symbol.tcl check xschem/txdriver.sch] code output
    expect {$code == 1 && [string first "usage: tclsh xschem/symbol.tcl check SCHEMATIC SYMBOL" $output] >= 0} "exit code $code: $output"
}

# The testbench on the driver's netlists and on its model

set bench [file join $folder testbench]
set osdi build/models/txdriver.osdi

# Netlist and simulate xschem/txdriver_tb.sch at tt, 27 C, 1.8 V in a folder
# of its own, with the cells given as txdriver_dut.spice. xschem_libs keeps
# xschem from writing an empty .subckt for the symbol, which has no schematic
# beside it there, so the instance stays a subcircuit call that the included
# cells resolve. Returns the printed gain.
proc testbench_gain {name cells {spiceinit {}}} {
    expect {[file isfile $cells]} "no netlist $cells"
    set work [file normalize [file join $::bench $name]]
    file delete -force $work
    file mkdir $work
    file copy xschem/txdriver_tb.sch xschem/txdriver.sym $work
    pool::write [file join $work txdriver_kit.spice] [kit_header {process tt res typical cap typical} 27 1.8]
    file copy $cells [file join $work txdriver_dut.spice]

    set home [file normalize [file join $::folder home]]
    file mkdir [file join $home .xschem]
    set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech xschem xschemrc]
    set settings {set bespice_listen_port {}; set xschem_libs {{/txdriver\.sym$}}}
    lassign [command env --chdir=$work HOME=$home xschem -n -s -r -x -q --rcfile $rc \
        --tcl $settings -o $work -N txdriver_tb.spice txdriver_tb.sch] code output
    expect {$code == 0} "xschem failed on xschem/txdriver_tb.sch: $output"
    set netlist [file join $work txdriver_tb.spice]
    expect {[file isfile $netlist]} "xschem wrote no netlist of xschem/txdriver_tb.sch: $output"
    set text [pool::read_file $netlist]
    expect {[regexp -line {^Xdut in out en vdd 0 txdriver$} $text]} "no subcircuit call of the driver in $netlist"
    expect {![regexp -nocase -line {^\.subckt txdriver\M} $text]} "xschem wrote a .subckt txdriver of its own in $netlist"
    expect {[regexp -line {^\.include txdriver_dut\.spice$} $text]} "$netlist does not include txdriver_dut.spice"

    pool::spiceinit $work $spiceinit
    set status [catch {exec env --chdir=$work SPICE_USERINIT_DIR=$work ngspice -b txdriver_tb.spice 2>@1} output]
    expect {!$status} "ngspice failed in $work: $output"
    expect {![pool::failed $output]} "ngspice reported an error in $work: $output"
    return [pool::printed $output gain_db "the testbench on $cells"]
}

# The model's gain must be the extraction's within its tolerance
proc gain_agrees {model extracted} {
    set tolerance 0.5
    if {abs($model - $extracted) > $tolerance} {
        error "the model's gain is [format %.3f $model] dB and the extraction's [format %.3f $extracted] dB, more than $tolerance dB apart"
    }
}

case "the model's gain may be within 0.5 dB of the extraction's, either side, and no further" {
    gain_agrees 11.33 11.82
    gain_agrees 11.82 11.33
    fails {gain_agrees 11.33 11.84} {11.330 11.840 {more than 0.5 dB}}
    fails {gain_agrees 11.84 11.33} {11.840 11.330 {more than 0.5 dB}}
}

case "the testbench prints a gain on the schematic's netlist" {
    set gain [testbench_gain schematic build/driver/txdriver.spice]
    puts "      schematic [format %.3f $gain] dB"
}

case "the testbench prints a gain on the extraction" {
    set gain [testbench_gain extracted build/loss/extracted/cells.spice]
    puts "      extraction [format %.3f $gain] dB"
}

case "the testbench on the model gives the extraction's gain within 0.5 dB" {
    expect {[file isfile $::osdi]} "no $::osdi: make model"
    set model [testbench_gain model models/txdriver_model.spice [list "osdi [file normalize $::osdi]"]]
    set extracted [testbench_gain model_reference build/loss/extracted/cells.spice]
    puts "      model [format %.3f $model] dB, extraction [format %.3f $extracted] dB"
    gain_agrees $model $extracted
}

case "the testbench on a missing netlist, or on the model without its compiled file, fails" {
    fails {testbench_gain absent [file join $::folder absent.spice]} {"no netlist"}
    fails {testbench_gain no_osdi models/txdriver_model.spice} {ngspice txdriver_va}
}

run_cases {}
