# Tests of the cap_mim primitive and its capacitor bench, run with tclsh from anywhere.

source [file join [file dirname [info script]] harness.tcl]
source prims/params.tcl
source prims/netlist.tcl

proc built {variant} {
    set folder build/tests/cap_mim
    file mkdir $folder
    lassign [build params/cap_mim.tcl $variant $folder] code output
    expect {$code == 0} "build of cap_mim_$variant failed: $output"
    return [file join $folder cap_mim_$variant.mag]
}

# The plate's width and length in um, from the mimcap and contact rectangles
# of a .mag file, whose units are 5 nm at magscale 1 2
proc drawn_plate {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    expect {[regexp -line {^magscale 1 2$} $text]} "$path is not at magscale 1 2"
    set layer ""
    set area 0
    set extent {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer ni {mimcap mimcapcontact} || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            continue
        }
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$extent eq ""} {
            set extent [list $x1 $y1 $x2 $y2]
        }
        lassign $extent left bottom right top
        set extent [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
    }
    expect {$extent ne ""} "$path has no plate"
    lassign $extent left bottom right top
    expect {$area == ($right - $left) * ($top - $bottom)} "the plate in $path is not one rectangle"
    return [list [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}]]
}

# Bad parameters

foreach {name variant words} {
    width_below_range  thin    {width 0.99}
    width_above_range  broad   {width 30.01}
    length_below_range short   {length 0.99}
    length_above_range long    {length 30.01}
    width_not_a_number word    {width twenty}
    unknown_parameter  unknown {lenght}
} {
    case $name [list refused tests/cases/cap_mim_$variant.tcl $variant $words]
}
case missing_kit {
    refused tests/cases/cap_mim_kit.tcl kit {nokit} {PDK=nokit}
}

# Netlists

case netlist_default {
    set text [netlist::text [params::read params/cap_mim.tcl] default]
    foreach line {
        ".subckt cap_mim_default top bot"
        "XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=22 l=22"
        ".ends cap_mim_default"
    } {
        expect {[string first $line $text] >= 0} "default lacks '$line': $text"
    }
    expect {[string first " m=" $text] < 0} "default carries m=: $text"
}

case netlist_narrow {
    set text [netlist::text [params::read params/cap_mim.tcl] narrow]
    set line "XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=1.5 l=30"
    expect {[string first $line $text] >= 0} "narrow lacks '$line': $text"
    expect {[string first " m=" $text] < 0} "narrow carries m=: $text"
}

# Magic's extraction gives w across and l up, as the netlist does
case drawn_plate_narrow {
    lassign [drawn_plate [built narrow]] width length
    expect {abs($width - 1.5) < 1e-9 && abs($length - 30.0) < 1e-9} "narrow plate drawn $width by $length um"
}

# Bench on stand-in capacitors. Each plate's capacitance to ground must not
# count, and with a resistor in series only the imaginary part of the
# admittance gives C / (1 + (omega R C)^2).

case capacitor_bench_on_capacitor {
    set stand_in ".subckt cap_mim_default top bot\nC1 top bot 1p\nC2 top 0 200f\nC3 bot 0 500f\n.ends"
    set value [printed [bench_on benches/capacitor.sp $stand_in ".param vdd=1.8"] c_ff]
    expect {abs($value - 1000.0) < 0.1} "c_ff is $value for a 1 pF stand-in"
}

case capacitor_bench_on_lossy_capacitor {
    set stand_in ".subckt cap_mim_default top bot\nR1 top x 100\nC1 x bot 1p\n.ends"
    set value [printed [bench_on benches/capacitor.sp $stand_in ".param vdd=1.8"] c_ff]
    set loss [expr {2 * acos(-1) * 1.4e9 * 100 * 1e-12}]
    set expected [expr {1000.0 / (1 + $loss ** 2)}]
    expect {abs($value - $expected) < 0.1} "c_ff is $value for 1 pF behind 100 ohm, expected [format %.2f $expected]"
}

# The default's schematic on the kit's typical models, against the drawn plate
# times the area capacitance of combined/continuous/parameters_cap_nom.spice,
# 2.0 fF/um2 over each side grown by 0.15 um. The model has no perimeter term.

case capacitor_by_hand {
    lassign [drawn_plate [built default]] width length
    set hand [expr {2.0 * ($width + 0.15) * ($length + 0.15)}]

    set folder build/tests/cap_mim
    set netlist [file normalize [netlist::write [params::read params/cap_mim.tcl] default $folder]]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    expect {[file exists $models]} "no models at $models"
    set output [bench_on benches/capacitor.sp ".include $netlist" ".lib $models tt\n.param vdd=1.8\n.temp 27"]
    set simulated [printed $output c_ff]
    expect {abs($simulated - $hand) <= 0.01 * $hand} \
        "c_ff simulated [format %.1f $simulated] fF, by hand [format %.1f $hand] fF from a plate of $width by $length um"
}

run_cases
