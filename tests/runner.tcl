# Tests of the tclsh runner (runner/run.tcl), on the schematic

source [file join [file dirname [info script]] harness.tcl]
source cace/units.tcl

set folder [file normalize build/tests/runner]
file delete -force $folder
file mkdir $folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file join $folder home]
}
file mkdir [file join $env(HOME) .xschem]

proc write_text {path text} {
    file mkdir [file dirname $path]
    pool::write $path $text
}

# The runner on a datasheet, with options; returns {exit-code output}
proc runner {name args} {
    return [command tclsh runner/run.tcl --out [file join $::folder $name] --workers 2 {*}$args]
}

# A copy of the datasheet with text edits, each of which must be found once,
# its root made absolute so that it can lie anywhere
proc datasheet_with {name edits} {
    set text [pool::read_file cace/txdriver.yaml]
    lappend edits "root: .." "root: [pwd]"
    foreach {from to} $edits {
        set count [llength [regexp -all -inline -indices [string map {. \\. [ \\[ ] \\] * \\* ( \\( ) \\) ? \\? + \\+ \{ \\\{ \} \\\} $ \\$ ^ \\^ | \\|} $from] $text]]
        expect {$count == 1} "the datasheet holds '$from' $count times, not once"
        set text [string map [list $from $to] $text]
    }
    set path [file join $::folder sheets $name.yaml]
    write_text $path $text
    return $path
}

# A copy of the testbenches with one of them edited, and a datasheet that uses them
proc templates_with {name template edits} {
    set copy [file join $::folder templates $name]
    file mkdir $copy
    foreach path [glob cace/templates/*.sch] {
        file copy -force $path $copy
    }
    set path [file join $copy $template]
    set text [pool::read_file $path]
    foreach {from to} $edits {
        expect {[string first $from $text] >= 0} "$template holds no '$from'"
        set text [string map [list $from $to] $text]
    }
    write_text $path $text
    return [datasheet_with $name [list "templates: cace/templates" "templates: [file join $::folder templates $name]"]]
}

proc says {result words} {
    lassign $result code output
    expect {$code != 0} "the runner did not stop: $output"
    foreach word $words {
        expect {[string first $word $output] >= 0} "the runner does not say '$word': $output"
    }
}

# The runner against CACE, at one point of each binding figure

proc fixture {} {
    set points {}
    foreach line [lrange [split [string trim [pool::read_file tests/fixtures/cace_points.csv]] \n] 2 end] {
        lassign [split $line ,] row result corner temperature vdd value
        expect {[string is double -strict $value]} "fixture value '$value' of $row"
        lappend points [list $row $result $corner $temperature $vdd $value]
    }
    expect {[llength $points] == 5} "[llength $points] points in the fixture, not five"
    return $points
}

case "the runner gives CACE's figure at one point of each binding figure" {
    foreach point [fixture] {
        lassign $point row result corner temperature vdd cace
        lassign [runner $row --parameter $row --condition corner=$corner \
            --condition temperature=$temperature --condition vdd=$vdd] code output
        expect {$code == 0} "the runner failed on $row: $output"
        set csv [pool::read_file [file join $::folder $row values.csv]]
        expect {[regexp -line "^$row,$result,\"\[^\"\]*\",(\[^,\]+),(\\S+)\$" $csv -> value unit]} "no figure of $row: $csv"
        set si [expr {$value * [units::scale $unit]}]
        if {$unit eq "dB"} {
            expect {abs($si - $cace) <= 0.05} "$row: the runner gives $si dB and CACE $cace dB"
        } else {
            expect {abs($si / $cace - 1) <= 0.005} "$row: the runner gives $si and CACE $cace"
        }
        puts "  $row at $corner $temperature C $vdd V: runner $si, CACE $cace"
    }
}

case "the runner's supply current is that of CI's CACE run" {
    set runs [glob -nocomplain -type d build/cace/ci/RUN_*]
    expect {[llength $runs] == 1} "[llength $runs] CACE runs in build/cace/ci, not one"
    set cace [string trim [pool::read_file [file join [lindex $runs 0] parameters supply_current run_0 op_0.data]]]
    lassign [runner ci --parameter supply_current] code output
    expect {$code == 0} "the runner failed: $output"
    expect {[regexp -line {^1 of 1: supply_current corner=tt temperature=27 vdd=1.8: idd_ma=(\S+) mA$} $output -> figure]} "no progress line: $output"
    expect {abs($figure / 1000 / $cace - 1) <= 0.005} "runner $figure mA, CACE $cace A"
}

case "the statistic of the runner is the mean minus three sigma of its samples" {
    lassign [runner mc --parameter gain_mc --condition iterations=1,2,3] code output
    expect {$code == 0} "the runner failed: $output"
    set samples {}
    foreach index {0 1 2} {
        set data [pool::read_file [file join $::folder mc gain_mc run_$index mc_0.data]]
        lappend samples [lindex $data 1]
    }
    set mean [expr {([lindex $samples 0] + [lindex $samples 1] + [lindex $samples 2]) / 3.0}]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + ($sample - $mean) ** 2}]
    }
    set expected [expr {$mean - 3 * sqrt($sum / 2)}]
    set csv [pool::read_file [file join $::folder mc values.csv]]
    expect {[regexp -line {^gain_mc,gain_db,"[^"]*",([^,]+),dB$} $csv -> value]} "no statistic: $csv"
    expect {abs($value - $expected) <= 1e-5 * abs($expected)} "statistic $value, by hand $expected from $samples"
}

case "every run has its own folder with the pool's hsa settings" {
    set run [file join $::folder ci supply_current run_0 ngspice]
    expect {[file isfile [file join $run .spiceinit]]} "no .spiceinit in $run"
    set copy [file join $::folder binning]
    file mkdir $copy
    file copy -force [file join $run .spiceinit] $copy
    pool::write [file join $copy binning.sp] [binning_deck]
    lassign [command env --chdir=$copy SPICE_USERINIT_DIR=$copy ngspice -b binning.sp] code output
    expect {$code == 0} "ngspice failed: $output"
    set binning [finger_binning $output]
    puts "  bin [dict get $binning bin], ratio [format %.3f [dict get $binning ratio]]"
}

# Plain stops

case "a row with an unknown key stops the runner" {
    set path [datasheet_with unknown_key {"  supply_current:\n    display: Supply current" "  supply_current:\n    colour: red\n    display: Supply current"}]
    says [runner unknown $path --parameter supply_current] {row supply_current has an unknown key: colour}
}

case "a condition that cannot be filled in stops the runner" {
    set path [templates_with load op.sch {value=0.25p value=CACE\\\{load\\\}}]
    says [runner load $path --parameter supply_current] {CACE{load}} 
}

case "a garbled or missing datasheet stops the runner" {
    says [runner garbled tests/cases/datasheet_garbled.yaml] {not readable as YAML}
    says [runner missing [file join $::folder none.yaml]] {no datasheet}
}

case "a missing testbench stops the runner" {
    set path [datasheet_with no_bench {"template: op.sch" "template: opx.sch"}]
    says [runner nobench $path --parameter supply_current] {no testbench} 
}

case "an unknown option or a missing netlist stops the runner" {
    says [runner option --colour red] {unknown option --colour}
    says [runner netlist --netlist [file join $::folder none.spice]] {no netlist}
}

# Runs that end in an error

case "an ngspice run that fails is an error in the table" {
    set netlist [file join $::folder broken.spice]
    write_text $netlist ".subckt txdriver in out en vdd vss\nR1 in out\n.ends\n"
    lassign [runner broken --netlist $netlist --parameter supply_current] code output
    expect {$code != 0} "no error: $output"
    expect {[string first "ngspice failed" $output] >= 0} "no ngspice error: $output"
    expect {[regexp -line {^\| supply_current \| idd_ma \|.*\| error \|.*1 errors \|$} $output]} "no error in the table: $output"
}

case "a run that prints no figure is an error" {
    set path [templates_with silent op.sch {{echo \\"$&cace_idd\\" > } {* }}]
    lassign [runner silent $path --parameter supply_current] code output
    expect {$code != 0 && [string first "printed no figure" $output] >= 0} "no error: $output"
}

case "a run that prints a figure that cannot be read is an error" {
    set path [templates_with word op.sch {{echo \\"$&cace_idd\\"} {echo \\"high\\"}}]
    lassign [runner word $path --parameter supply_current] code output
    expect {$code != 0 && [string first "cannot be read: high" $output] >= 0} "no error: $output"
}

# The ac bench makes 6 points and then 185; the limit is reached at 185
case "a run that reaches its step-count limit is an error" {
    set point {--parameter gain --condition corner=tt --condition temperature=27 --condition vdd=1.8}
    lassign [runner under {*}$point --points 186] code output
    expect {$code == 0} "an error under the limit: $output"
    lassign [runner reached {*}$point --points 185] code output
    expect {$code != 0 && [string first "step-count limit of 185" $output] >= 0} "no error at the limit: $output"
}

# The pre- and post-layout table

namespace eval table {}
source runner/table.tcl

case "the table puts signoff's figure beside the runner's at the same point" {
    set runner [file join $::folder table runner.csv]
    write_text $runner [join {
        row,result,conditions,value,unit
        {gain,gain_db,"corner=ss_rc_high temperature=-40 vdd=1.62",10.33,dB}
        {gain,gain_db,"corner=ss_rc_high temperature=27 vdd=1.62",10.5,dB}
        {supply_current,idd_ma,"corner=tt temperature=27 vdd=1.8",0.9195,mA}
        {gain_mc,gain_db,"corner=tt temperature=27 vdd=1.62",10.8,dB}
    } \n]\n
    set signoff [file join $::folder table signoff.csv]
    write_text $signoff [join {
        row,where,value,unit,netlist
        {gain,ss_rc_high temp=-40 vdd=1.62,8.73,dB,layout}
        {supply_current,tt,0.8623,mA,layout}
        {gain_mc,"tt vdd=1.62, 3sigma of 40 samples",9.2,dB,layout}
        {gain_mc,"tt vdd=1.62, 3sigma of 40 samples",10.7,dB,layout}
    } \n]\n
    set out [file join $::folder table table.md]
    table::main [list $runner $signoff $out]
    set text [pool::read_file $out]
    foreach line {
        "| gain | ss_rc_high, -40 C, 1.62 V | 10.33 | 8.73 | -1.600 dB | dB |"
        "| gain | ss_rc_high, 27 C, 1.62 V | 10.5 | none | no figure after layout | dB |"
        "| supply_current | tt, 27 C, 1.8 V | 0.9195 | 0.8623 | -6.2 % | mA |"
        "| gain_mc | tt, 27 C, 1.62 V | 10.8 | 9.2 | -1.600 dB | dB |"
    } {
        expect {[string first $line $text] >= 0} "no line '$line' in $text"
    }
    write_text $runner "row,result,conditions,value,unit\ngain,gain_db,corner ss,10.33,dB\n"
    fails {table::main [list $runner $signoff $out]} {unread condition}
    write_text $runner "row,value\n"
    fails {table::main [list $runner $signoff $out]} {the runner's header}
}

run_cases {}
