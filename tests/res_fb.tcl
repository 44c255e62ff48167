# Tests of the res_fb primitive, run as `tclsh tests/res_fb.tcl`

source [file join [file dirname [info script]] harness.tcl]
source prims/params.tcl
source prims/netlist.tcl

set misses {}

# Bad parameters

foreach {name variant words} {
    width_below_range     thin      {width 0.34}
    width_above_range     wide      {width 2.86}
    width_not_a_choice    between   {width 1.0 "not one of"}
    length_below_range    short     {length 0.50}
    length_above_range    long      {length 50.01}
    segments_below_range  nosegment {segments "is 0,"}
    segments_above_range  many      {segments 17}
    segments_not_whole    half      {segments 2.5}
    unknown_parameter     unknown   {segment "does not have"}
} {
    case $name [list refused tests/cases/res_fb_$variant.tcl $variant $words]
}
case missing_kit {
    refused tests/cases/res_fb_kit.tcl kit {nokit} {PDK=nokit}
}

# Netlists

case netlist_default {
    set text [netlist::text [params::read params/res_fb.tcl] default]
    foreach line {
        ".subckt res_fb_default a b sub"
        "XR1 a n1 sub sky130_fd_pr__res_high_po_0p69 l=4.185"
        "XR2 n1 n2 sub sky130_fd_pr__res_high_po_0p69 l=4.185"
        "XR3 n2 n3 sub sky130_fd_pr__res_high_po_0p69 l=4.185"
        "XR4 n3 b sub sky130_fd_pr__res_high_po_0p69 l=4.185"
        ".ends res_fb_default"
    } {
        expect {[string first $line $text] >= 0} "default lacks '$line': $text"
    }
    expect {[regexp -all -line {^XR} $text] == 4} "default has other than 4 segments: $text"
    expect {[string first " m=" $text] < 0} "default carries m=: $text"
}

case netlist_one_segment {
    set text [netlist::text [params::read params/res_fb.tcl] small]
    expect {[string first "XR1 a b sub sky130_fd_pr__res_high_po_0p35 l=0.51\n" $text] >= 0} "small: $text"
    expect {[regexp -all -line {^XR} $text] == 1} "small has other than 1 segment: $text"
}

# Segment count against Magic's extraction. signoff's LVS merges resistors in
# series, so a serpentine of three long segments passes against four short
# ones of the same total length, though its heads add less resistance.

proc extracted_devices {mag} {
    set cell [file rootname [file tail $mag]]
    set folder [file join [file dirname $mag] extracted]
    file mkdir $folder
    file copy -force $mag $folder
    set channel [open [file join $folder extract.tcl] w]
    puts $channel [join [list "load $cell" "extract all" "ext2spice lvs" "ext2spice" "quit -noprompt"] \n]
    close $channel
    set rcfile [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set status [catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" extract.tcl < /dev/null} sh $folder $rcfile} output]
    set path [file join $folder $cell.spice]
    expect {[file exists $path]} "Magic wrote no extraction of $cell: $output"
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp -all -line -inline {^X\S+ .*$} $text]
}

# The devices of a netlist as {model l}, with the ends and the body checked:
# a chain from a to b, every device on sub
proc chain {lines where} {
    set sizes {}
    set ends {}
    foreach line $lines {
        expect {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) l=(\S+)$} $line -> from to body model length]} \
            "$where: not a resistor line: $line"
        expect {$body eq "sub"} "$where: body on $body: $line"
        lappend sizes [list $model [format %.3f $length]]
        lappend ends $from $to
    }
    foreach net [lsort -unique $ends] {
        set count [llength [lsearch -all -exact $ends $net]]
        set wanted [expr {$net in {a b} ? 1 : 2}]
        expect {$count == $wanted} "$where: net $net meets $count segment ends"
    }
    expect {"a" in $ends && "b" in $ends} "$where: the chain does not reach both a and b"
    return [lsort $sizes]
}

case segments_match_extraction {
    set spec [params::read params/res_fb.tcl]
    foreach variant {default odd} {
        set folder [file normalize build/tests/res_fb/$variant]
        file delete -force $folder
        file mkdir $folder
        lassign [build params/res_fb.tcl $variant $folder] code output
        expect {$code == 0} "build of $variant failed: $output"
        set cell [params::cell_name $spec $variant]
        set drawn [chain [extracted_devices [file join $folder $cell.mag]] "$cell extracted"]
        set written [chain [regexp -all -line -inline {^X.*$} [netlist::text $spec $variant]] "$cell netlist"]
        expect {$drawn eq $written} "$cell extracted $drawn, netlist $written"
    }
}

# Benches, each run once on a stand-in cell whose answer is known

case resistor_bench_on_stand_in {
    set stand_in ".subckt res_fb_default a b sub\nR1 a b 4.7k\nR2 b sub 1meg\n.ends"
    set output [bench_on benches/resistor.sp $stand_in ".param vdd=1.8"]
    set value [printed $output r_ohm]
    expect {abs($value - 4700.0) < 0.1} "r_ohm is $value for a 4.7 k stand-in"
}

# The default on the kit's typical models, against the drawn bodies at the
# kit's typical 325 ohm per square (parameters_res_nom.spice) and 194.82 ohm
# for each head (the kit's Magic device generator). The kit counts a body's
# length 0.08 um into each head, to the contact's edge.

proc drawn_bodies {mag} {
    set channel [open $mag]
    set text [read $channel]
    close $channel
    expect {[regexp -line {^magscale 1 2$} $text]} "$mag is not in 5 nm units"
    expect {[regexp {<< ppolyres >>\n((?:rect [^\n]*\n)+)} $text -> rects]} "$mag has no res_high_po body"
    set bodies {}
    foreach {whole x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rects] {
        lappend bodies [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    }
    return $bodies
}

case resistance_by_hand {
    set folder [file normalize build/tests/res_fb/by_hand]
    file delete -force $folder
    file mkdir $folder
    lassign [build params/res_fb.tcl default $folder] code output
    expect {$code == 0} "build of default failed: $output"
    set netlist [file join $folder res_fb_default.spice]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    expect {[file exists $models]} "no models at $models"
    set output [bench_on benches/resistor.sp ".include $netlist" ".lib $models tt\n.param vdd=1.8\n.temp 27"]
    set simulated [printed $output r_ohm]

    set sheet 325.0
    set head 194.82
    set hand 0.0
    set bodies [drawn_bodies [file join $folder res_fb_default.mag]]
    expect {[llength $bodies] == 4} "drawn bodies: $bodies"
    foreach body $bodies {
        lassign $body width length
        set hand [expr {$hand + $sheet * ($length + 2 * 0.08) / $width + 2 * $head}]
    }
    puts "      r_ohm by hand [format %.0f $hand] ohm, simulated [format %.0f $simulated] ohm"
    expect {abs($simulated - $hand) <= 0.1 * $hand} \
        "r_ohm [format %.0f $simulated] ohm simulated, [format %.0f $hand] ohm by hand from $bodies"
}

run_cases $misses
