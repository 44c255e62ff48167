# Tests of the finger check and the pin check, run from anywhere with tclsh

source [file join [file dirname [info script]] harness.tcl]
source prims/params.tcl
source prims/python.tcl

if {[catch {python::klayout} python]} {
    puts "FAIL  $python"
    exit 1
}

proc finger_check {args} {
    return [command [info nameofexecutable] prims/finger_check.tcl {*}$args]
}

proc pin_check {args} {
    return [command $::python prims/pin_check.py {*}$args]
}

# Every variant of every parameter file, as make builds them
proc variants {} {
    set cells {}
    foreach file [lsort [glob params/*.tcl]] {
        set spec [params::read $file]
        foreach variant [dict keys [dict get $spec variants]] {
            lappend cells [params::cell_name $spec $variant]
        }
    }
    return $cells
}

# A fresh folder for one case's broken copies
proc scratch {name} {
    set folder [file join build tests checks $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Copy the views given of a built cell into a case's folder. Each edit is a
# regsub pattern and replacement on the netlist, and must change it.
proc copy_cell {name cell views {edits {}}} {
    set folder [scratch $name]
    foreach view $views {
        file copy build/prims/$cell.$view $folder
    }
    if {[llength $edits]} {
        set path [file join $folder $cell.spice]
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach {pattern replacement} $edits {
            expect {[regsub -line -all $pattern $text $replacement text] > 0} "'$pattern' is not in $cell.spice"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return [file join $folder $cell]
}

proc passed_every_cell {result} {
    lassign $result code output
    expect {$code == 0} "exit code $code: $output"
    foreach cell [variants] {
        expect {[regexp -line "^PASS $cell$" $output]} "no PASS line for $cell: $output"
    }
    expect {![regexp -line {^FAIL} $output]} "a cell fails: $output"
}

# Finger check

case finger_every_cell {
    passed_every_cell [finger_check]
}

case finger_nf_halved_at_equal_width {
    set path [copy_cell nf_halved pd_switch_default {mag spice} {{ nf=8$} { nf=4}}]
    failed [finger_check $path] pd_switch_default {"device XM1: nf 4 in the netlist, 8 fingers in the layout"}
}

case finger_nf_halved_in_one_of_several {
    set path [copy_cell nf_halved_inv_cc inv_cc_default {mag spice} {{^(XMNA .*) nf=20$} {\1 nf=10}}]
    set result [finger_check $path]
    failed $result inv_cc_default {"device XMNA: nf 10 in the netlist, 20 fingers in the layout"}
    expect {[string first XMNB [lindex $result 1]] < 0} "names XMNB, which is unchanged: $result"
}

case finger_width_per_finger {
    set path [copy_cell finger_width pd_switch_default {mag spice} {{ W=16 } { W=20 }}]
    failed [finger_check $path] pd_switch_default {"device XM1: finger width 2.5 in the netlist, 2 in the layout"}
}

# one segment of the resistor longer in the netlist than in the layout
case finger_resistor_length {
    set path [copy_cell finger_res_length res_fb_default {mag spice} {{^(XR2 .* )l=4\.185$} {\1l=5}}]
    failed [finger_check $path] res_fb_default {"XR1, XR2, XR3, XR4: L 4.185 and 5 in the netlist, 4.185 in the layout"}
}

case finger_capacitor_length {
    set path [copy_cell finger_cap_length cap_mim_default {mag spice} {{ l=22$} { l=20}}]
    failed [finger_check $path] cap_mim_default {"device XC1: L 20 in the netlist, 22 in the layout"}
}

case finger_missing_netlist {
    set path [copy_cell no_netlist pd_switch_default {mag}]
    failed [finger_check $path] pd_switch_default {"no netlist"}
}

case finger_missing_layout {
    set path [copy_cell no_layout pd_switch_default {spice}]
    failed [finger_check $path] pd_switch_default {"no layout"}
}

case finger_garbled_value {
    set path [copy_cell garbled_value pd_switch_default {mag spice} {{ W=16 } { W=sixteen }}]
    failed [finger_check $path] pd_switch_default {"garbled device line" "W=sixteen" "line 3"}
}

case finger_garbled_line {
    set path [copy_cell garbled_line pd_switch_default {mag spice} {{^(XM1 \S+ \S+) .*$} {\1}}]
    failed [finger_check $path] pd_switch_default {"garbled device line" "line 3"}
}

case finger_netlist_without_ends {
    set path [copy_cell no_ends pd_switch_default {mag spice} {{^\.ends.*$} {}}]
    failed [finger_check $path] pd_switch_default {".ends"}
}

case finger_device_only_in_netlist {
    set path [copy_cell extra_device pd_switch_default {mag spice} \
        {{^(XM1 .*)$} "\\1\nXM2 d s s b sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1"}]
    failed [finger_check $path] pd_switch_default {"device XM2: nf 1 in the netlist, no fingers in the layout"}
}

case finger_device_only_in_layout {
    set path [copy_cell no_device pd_switch_default {mag spice} {{^XM1 .*$} {}}]
    failed [finger_check $path] pd_switch_default {"8 devices of sky130_fd_pr__nfet_01v8 in the layout, none in the netlist"}
}

case finger_device_on_other_nets {
    set path [copy_cell other_nets pd_switch_default {mag spice} {{^XM1 d g s b } {XM1 d s s b }}]
    failed [finger_check $path] pd_switch_default {
        "device XM1: nf 8 in the netlist, no fingers in the layout"
        "8 fingers of sky130_fd_pr__nfet_01v8 on"
        "in the layout, no device in the netlist"
    }
}

case finger_devices_without_fingers_counted {
    set path [copy_cell two_capacitors cap_mim_default {mag spice} {{^XC1 (.*)$} "XC1 \\1\nXC2 \\1"}]
    failed [finger_check $path] cap_mim_default {"devices XC1, XC2: 2 of sky130_fd_pr__cap_mim_m3_1 in the netlist, 1 in the layout"}
}

case finger_layout_not_extracted {
    set path [copy_cell garbled_layout pd_switch_default {spice}]
    set channel [open $path.mag w]
    puts $channel "magic\ntech sky130A\n<< garbled"
    close $channel
    failed [finger_check $path] pd_switch_default {"extraction failed"}
}

# Pin check

set pythons [klayout_pythons $::python]

case pin_interpreters_found {
    expect {[llength $::pythons] >= 2} "no Python with KLayout's module, not even $::python"
    puts "      KLayout modules under [join [lmap {python version} $::pythons {list $python $version}] {, }]"
}

# A pin layer of one box: pin d of pd_switch_default is the only pin shape on
# met2. KLayout's 0.30.8 module once lost such a region when its layout was
# freed, so a labelled pin seemed to lack its shape and an unlabelled box went
# unseen.
proc unlabelled_copy {} {
    set path [file join build tests checks pin_unlabelled pd_switch_default.gds]
    if {![file exists $path]} {
        scratch pin_unlabelled
        lassign [command $::python tests/cases/check_edit_pin.py build/prims/pd_switch_default.gds $path d unlabel] code output
        expect {$code == 0} "could not remove the label of d: $output"
        expect {[string first "removed from met2, which holds 1 pin shapes" $output] >= 0} "met2 does not hold one pin shape alone: $output"
    }
    return $path
}

proc one_box_problems {python script} {
    set problems {}
    set params [list --params params/pd_switch.tcl]
    lassign [command $python $script {*}$params build/prims/pd_switch_default.gds] code output
    if {$code != 0 || ![regexp -line {^PASS pd_switch_default$} $output]} {
        lappend problems "labelled: $output"
    }
    lassign [command $python $script {*}$params [unlabelled_copy]] code output
    if {$code != 1 || ![regexp -line {^FAIL pd_switch_default: .*pin shape on met2 \(69/16\) at [-0-9.]+, [-0-9.]+ um has no label} $output]} {
        lappend problems "unlabelled: $output"
    }
    return $problems
}

foreach {interpreter version} $pythons {
    case "pin_one_box under $interpreter (KLayout $version)" [list apply {{python} {
        set problems [one_box_problems $python prims/pin_check.py]
        expect {![llength $problems]} [join $problems "\n"]
    }} $interpreter]

    case "pin_every_cell under $interpreter (KLayout $version)" [list apply {{python} {
        passed_every_cell [command $python prims/pin_check.py]
    }} $interpreter]
}

case pin_one_box_cases_catch_the_old_read_layout {
    set folder [broken_copy tests/cases/pin_check_bound_regions.patch]
    file copy -force prims/params.tcl [file join $folder prims]
    set caught {}
    foreach {python version} $::pythons {
        set problems [one_box_problems $python [file join $folder prims pin_check.py]]
        if {[string first "pin d: label on met2 without a pin shape (69/16) under it" $problems] >= 0} {
            lappend caught "$python (KLayout $version)"
        }
    }
    expect {[llength $caught]} "the old read_layout passes under every interpreter, so the one-box cases show no module difference here"
    puts "      the old read_layout fails them under [join $caught {, }]"
}

# Without KLayout's module
proc bare_python {} {
    set folder [scratch bare_python]
    set path [file join $folder python]
    set channel [open $path w]
    puts $channel "#!/bin/sh\nexec [list $::python] -I -S \"\$@\""
    close $channel
    file attributes $path -permissions 0755
    return [file normalize $path]
}

case pin_check_without_the_module {
    lassign [command [bare_python] prims/pin_check.py build/prims/pd_switch_default.gds] code output
    expect {$code == 1} "exit code $code, not 1: $output"
    expect {[string first "has no KLayout module" $output] >= 0} "no plain message: $output"
    expect {![regexp -line {^PASS} $output]} "a cell passes: $output"
}

case python_choice_without_the_module {
    set bare [bare_python]
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) $bare
    set status [catch {python::klayout} message]
    if {$saved eq ""} {
        unset ::env(PYTHON_EXE)
    } else {
        set ::env(PYTHON_EXE) $saved
    }
    expect {$status == 1} "chose $message"
    expect {[string first "$bare cannot import klayout.db" $message] >= 0} "message: $message"
}

case pin_moved_to_other_layer {
    set folder [scratch pin_moved]
    set path [file join $folder pd_switch_default.gds]
    lassign [command $::python tests/cases/check_edit_pin.py build/prims/pd_switch_default.gds $path g move met2] code output
    expect {$code == 0} "could not move pin g: $output"
    failed [pin_check $path] pd_switch_default {"pin g: label on met2 (69/5), declared on met1"}
}

case pin_without_pin_shape {
    set folder [scratch pin_unpinned]
    set path [file join $folder pd_switch_default.gds]
    lassign [command $::python tests/cases/check_edit_pin.py build/prims/pd_switch_default.gds $path g unpin] code output
    expect {$code == 0} "could not remove the pin shape of g: $output"
    failed [pin_check $path] pd_switch_default {"pin g: label on met1 without a pin shape (68/16)"}
}

case pin_declared_layer_absent {
    failed [pin_check --params tests/cases/check_pd_switch_met4.tcl build/prims/pd_switch_default.gds] \
        pd_switch_default {"pin g: label on met1 (68/5), declared on met4"}
}

case pin_not_declared {
    failed [pin_check --params tests/cases/pd_switch_pinundeclared.tcl build/prims/pd_switch_default.gds] \
        pd_switch_default {"pin b: label on met1 (68/5), not declared"}
}

# b left without its pin shape is a plain label, which a primitive may not have
case pin_plain_label_not_declared {
    set path [file join [scratch pin_plain_b] pd_switch_default.gds]
    lassign [command $::python tests/cases/check_edit_pin.py build/prims/pd_switch_default.gds $path b unpin] code output
    expect {$code == 0} "cannot edit the GDS: $output"
    failed [pin_check --params tests/cases/pd_switch_pinundeclared.tcl $path] \
        pd_switch_default {"pin b: label on met1 (68/5), not declared"}
}

case pin_missing_gds {
    set folder [scratch pin_no_gds]
    failed [pin_check [file join $folder pd_switch_default.gds]] pd_switch_default {"no GDS" "pins d g s b"}
}

case pin_missing_parameter_file {
    failed [pin_check --params tests/cases/check_absent.tcl build/prims/pd_switch_default.gds] \
        pd_switch_default {"no parameter file tests/cases/check_absent.tcl"}
}

case pin_garbled_parameter_file {
    failed [pin_check --params tests/cases/pd_switch_garbled.tcl build/prims/pd_switch_default.gds] \
        pd_switch_default {"garbled"}
}

# Pins of the LEFs

# A copy of the driver's LEF in a case's folder; each edit is a regsub
# pattern and replacement, and must change it
proc lef_copy {name edits} {
    set text [pool::read_file build/driver/txdriver.lef]
    foreach {pattern replacement} $edits {
        expect {[regsub -all $pattern $text $replacement text] > 0} "'$pattern' is not in txdriver.lef"
    }
    set path [file join [scratch $name] txdriver.lef]
    pool::write $path $text
    return $path
}

proc driver_lef {path} {
    return [pin_check --params driver/txdriver.params $path]
}

# The FAIL line of the driver must be exactly the message given
proc lef_refused {result message} {
    set line [failed $result txdriver {}]
    expect {$line eq $message} "the check printed: $line"
}

case lef_driver {
    lassign [driver_lef build/driver/txdriver.lef] code output
    expect {$code == 0 && $output eq "PASS txdriver"} "exit code $code: $output"
}

case lef_every_primitive {
    passed_every_cell [pin_check {*}[lmap cell [variants] {string cat build/prims/$cell.lef}]]
}

# A LEF is text, so its check needs no KLayout module
case lef_driver_without_the_module {
    lassign [command [bare_python] prims/pin_check.py --params driver/txdriver.params build/driver/txdriver.lef] code output
    expect {$code == 0 && $output eq "PASS txdriver"} "exit code $code: $output"
}

case lef_pin_missing {
    set path [lef_copy lef_no_en {{\n  PIN en\n.*?\n  END en\n} "\n"}]
    lef_refused [driver_lef $path] "pin en: no PIN in the LEF, declared on met2"
}

case lef_pin_extra {
    set pin "  PIN rs\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met1 ;\n        RECT 30.000 20.000 30.500 20.500 ;\n    END\n  END rs\n  OBS"
    set path [lef_copy lef_rs [list {\n  OBS} "\n$pin"]]
    lef_refused [driver_lef $path] "pin rs: PIN in the LEF, not declared"
}

# in has met3 alone in its PORT, en has li1 to met3
case lef_pin_on_other_layer {
    set path [lef_copy lef_in_met2 {{(\n  PIN in\n(?:    [^\n]*\n)*?      LAYER )met3 ;} {\1met2 ;}}]
    lef_refused [driver_lef $path] "pin in: PORT on met2 in the LEF, declared on met3"
    set path [lef_copy lef_en_met4 {{(\n  PIN en\n(?:    [^\n]*\n)*?      LAYER )met2 ;} {\1met4 ;}}]
    lef_refused [driver_lef $path] "pin en: PORT on li1, met1, met4, met3 in the LEF, declared on met2"
}

case lef_pin_without_port {
    set path [lef_copy lef_out_no_port {{(\n  PIN out\n(?:    [^\n]*\n)*?)    PORT\n.*?\n    END\n  END out\n} "\\1  END out\n"}]
    lef_refused [driver_lef $path] "pin out: PIN without a PORT layer in the LEF, declared on met4"
}

case lef_missing {
    set path [file join [scratch lef_absent] txdriver.lef]
    lef_refused [driver_lef $path] "no LEF $path, so pins in out en vdd vss are unchecked"
}

case lef_garbled {
    set path [lef_copy lef_cut {{\n  PIN en\n.*$} "\n  PIN en\n"}]
    lef_refused [driver_lef $path] "$path ends inside PIN en, so it is cut short"
    set path [lef_copy lef_other_macro {{\nMACRO txdriver\n} "\nMACRO txdriver2\n"}]
    lef_refused [driver_lef $path] "$path has no MACRO txdriver"
    set path [lef_copy lef_en_twice {{(\n  PIN en\n.*?\n  END en\n)} {\1\1}}]
    set line [failed [driver_lef $path] txdriver {"PIN en given twice"}]
    expect {[regexp "^$path line \\d+: PIN en given twice\$" $line]} "the check printed: $line"
    set path [lef_copy lef_en_unended {{\n  END en\n} "\n"}]
    set line [failed [driver_lef $path] txdriver {"PIN inside PIN en"}]
    expect {[regexp "^$path line \\d+: PIN inside PIN en\$" $line]} "the check printed: $line"
}

run_cases
