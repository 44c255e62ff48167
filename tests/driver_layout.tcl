# Tests of the driver's instance file, its layout build and the plate check,
# run by `make test` after `make driver`

source [file join [file dirname [info script]] harness.tcl]
source driver/params.tcl

set folder [file join $root build tests driver_layout]
file delete -force $folder
file mkdir $folder

# Every instance of the layout is a named variant, so a cell of the prims sign-off
case instances_are_named_variants {
    set spec [driver::read driver/txdriver.params]
    set channel [open signoff/prims.toml]
    set toml [read $channel]
    close $channel
    expect {[regexp {cells\s*=\s*\[([^\]]*)\]} $toml -> listed]} "no cells list in signoff/prims.toml"
    set signed [regexp -all -inline {[a-z0-9_]+} $listed]
    dict for {name instance} [dict get $spec instances] {
        set cell [dict get $instance cell]
        expect {$cell ne ""} "instance $name matches no named variant of [dict get $instance primitive]"
        expect {$cell in $signed} "instance $name is $cell, which signoff/prims.toml does not list"
    }
}

case unnamed_values_have_no_cell {
    set spec [driver::read tests/cases/driver_params_unnamed.params]
    expect {[dict get $spec instances gain cell] eq ""} "pairs_a 16 resolved to [dict get $spec instances gain cell]"
}

# Bad instance files stop the reader with the file's name and the reason
foreach {name words} {
    unknown_primitive {"no primitive 'inductor'"}
    unknown_parameter {"sets parameter 'fingers', which inv_cc does not have"}
    out_of_range {"pairs_a" "outside its range 1 to 16"}
    twice {"instance 'gain' is declared twice"}
    pin_twice {"pin in is declared twice"}
    pin_layer {"pin in: layer 'met7'"}
    garbled {"garbled"}
    no_instance {"no instance"}
    no_pin {"no pin"}
    odd {"odd list of names and values"}
} {
    case params_$name [string map [list @FILE@ tests/cases/driver_params_$name.params @WORDS@ [list $words]] {
        fails {driver::read @FILE@} [list @FILE@ {*}@WORDS@]
    }]
}

case params_missing {
    fails {driver::read tests/cases/driver_params_absent.params} {"parameter file not found"}
}

# The layout holds one instance of each line of the instance file, of its cell
case layout_holds_every_instance {
    set spec [driver::read driver/txdriver.params]
    expect {[file exists build/driver/txdriver.mag]} "no build/driver/txdriver.mag (run make driver)"
    set channel [open build/driver/txdriver.mag]
    set text [read $channel]
    close $channel
    set placed [dict create]
    foreach {line cell name} [regexp -all -inline -line {^use\s+(\S+)\s+(\S+)} $text] {
        expect {![dict exists $placed $name]} "instance $name placed twice"
        dict set placed $name $cell
    }
    dict for {name instance} [dict get $spec instances] {
        expect {[dict exists $placed $name]} "instance $name is not in the layout"
        expect {[dict get $placed $name] eq [dict get $instance cell]} \
            "instance $name is [dict get $placed $name] in the layout, [dict get $instance cell] in the instance file"
    }
    dict for {name cell} $placed {
        expect {[dict exists $spec instances $name]} "the layout's instance $name ($cell) is not in the instance file"
    }
}

# doc/txdriver.md gives every instance its cell and a function
case doc_names_every_instance {
    set spec [driver::read driver/txdriver.params]
    set channel [open doc/txdriver.md]
    set text [read $channel]
    close $channel
    set rows [dict create]
    foreach {line name cell function} [regexp -all -inline -line {^\|\s*`([a-z0-9]+)`\s*\|\s*`([a-z0-9_]+)`\s*\|([^|]*)\|} $text] {
        dict set rows $name [list $cell [string trim $function]]
    }
    dict for {name instance} [dict get $spec instances] {
        expect {[dict exists $rows $name]} "doc/txdriver.md has no row for instance $name"
        lassign [dict get $rows $name] cell function
        expect {$cell eq [dict get $instance cell]} "doc/txdriver.md gives $name as $cell, the layout uses [dict get $instance cell]"
        expect {$function ne ""} "doc/txdriver.md gives instance $name no function"
    }
    dict for {name row} $rows {
        expect {[dict exists $spec instances $name]} "doc/txdriver.md lists $name, which the layout does not have"
    }
}

# The build stops plainly without the kit
case build_without_kit {
    lassign [command env -u PDK_ROOT tclsh driver/build.tcl $::folder/nokit] code output
    expect {$code != 0} "the build passed without PDK_ROOT"
    expect {[string first "PDK_ROOT is not set" $output] >= 0} "no reason given: $output"
    lassign [command env PDK=nokit tclsh driver/build.tcl $::folder/nokit] code output
    expect {$code != 0} "the build passed with kit nokit"
    expect {[string first "no Magic set-up for kit nokit" $output] >= 0} "no reason given: $output"
    expect {![file exists $::folder/nokit/txdriver.gds]} "a GDS was left behind"
}

# Coupling capacitors: bottom plate on in, top plate on a gate
proc plate_check {args} {
    return [command tclsh driver/plate_check.tcl {*}$args]
}

case plates_of_the_driver {
    lassign [plate_check] code output
    expect {$code == 0} "plate check failed: $output"
}

case plates_right_way_round {
    lassign [plate_check --netlist tests/cases/driver_plates_right.spice] code output
    expect {$code == 0} "plate check failed: $output"
}

# Netlists that the check must refuse, with the reason it must give
foreach {name netlist reason} {
    plates_reversed driver_plates_reversed.spice "X1: top plate on in and bottom plate on gn"
    plates_one_missing driver_plates_one.spice "gate gp has 0 coupling capacitors"
    plates_no_netlist driver_plates_absent.spice "no netlist"
    plates_not_a_netlist driver_params_garbled.params "holds no subcircuit"
} {
    case $name [string map [list @FILE@ tests/cases/$netlist @REASON@ [list $reason]] {
        lassign [plate_check --netlist @FILE@] code output
        expect {$code != 0} "@FILE@ passed: $output"
        expect {[string first @REASON@ $output] >= 0} "wrong reason: $output"
    }]
}

run_cases
