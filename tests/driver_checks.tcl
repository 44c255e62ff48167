# Tests of the ring, pin and finger checks on the driver, run after make prims driver

source [file join [file dirname [info script]] harness.tcl]
source prims/python.tcl
source driver/params.tcl

set driver build/driver/txdriver
set folder [file join $root build tests driver_checks]
file delete -force $folder
file mkdir $folder

if {[catch {python::klayout} python]} {
    puts "FAIL  $python"
    exit 1
}

proc built {} {
    foreach view {mag gds spice} {
        expect {[file isfile $::driver.$view]} "no $::driver.$view: run make prims driver first"
    }
}

proc ring_check {args} {
    return [command [info nameofexecutable] prims/ring_check.tcl {*}$args]
}

proc finger_check {args} {
    return [command [info nameofexecutable] prims/finger_check.tcl {*}$args]
}

# The check must exit with the code given and print every line given, whole
proc says {result code lines} {
    lassign $result status output
    expect {$status == $code} "exit code $status, not $code: $output"
    set printed [split $output \n]
    foreach line $lines {
        expect {$line in $printed} "no line '$line' in: $output"
    }
}

# A fresh folder for one case
proc scratch {name} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Broken copies of the driver

# A broken copy that holds everything the driver's build reads, with a
# build/prims of links to the built cells, so that a rebuild in the copy
# never touches the project's own cells. Each primitive variant named is
# built again in the copy, then the driver.
proc driver_copy {patch {rebuild {}}} {
    built
    set copy [broken_copy $patch]
    foreach path [glob driver/* prims/* params/*] {
        set target [file join $copy $path]
        if {[file isfile $path] && ![file exists $target]} {
            file mkdir [file dirname $target]
            file copy $path $target
        }
    }
    set prims [file join $copy build prims]
    file mkdir $prims
    foreach path [glob build/prims/*.mag build/prims/*.gds build/prims/*.lef build/prims/*.spice] {
        file link -symbolic [file join $prims [file tail $path]] [file normalize $path]
    }
    foreach {primitive variant} $rebuild {
        foreach link [glob -nocomplain [file join $prims ${primitive}_$variant.*]] {
            file delete $link
        }
        lassign [command [info nameofexecutable] [file join $copy prims build.tcl] \
                     [file join $copy params $primitive.tcl] $variant $prims] code output
        expect {$code == 0} "cannot build ${primitive}_$variant in $copy: $output"
    }
    lassign [command [info nameofexecutable] [file join $copy driver build.tcl] [file join $copy build driver]] code output
    expect {$code == 0} "cannot build the driver in $copy: $output"
    return $copy
}

proc copy_ring_check {copy} {
    return [ring_check --params [file join $copy driver txdriver.params] [file join $copy build driver txdriver]]
}

# Ring check

case ring_driver_passes {
    built
    says [ring_check $::driver] 0 {"PASS txdriver/ringn" "PASS txdriver/ringp" "PASS txdriver"}
}

case ring_switch_outside_its_ring {
    set copy [driver_copy tests/cases/driver_check_switch_outside.patch]
    set result [copy_ring_check $copy]
    says $result 1 {"PASS txdriver/ringn" "PASS txdriver/ringp"}
    failed $result txdriver {"refswitch (nfet pd_switch) at (46.2, 10.94) to (47.35, 14.91) um is not inside a ptap ring"}
}

case ring_pfets_without_ring {
    set copy [driver_copy tests/cases/driver_check_no_ringp.patch]
    set result [copy_ring_check $copy]
    says $result 1 {"PASS txdriver/ringn"}
    failed $result txdriver {
        "mirror (pfet mirror) at (35.32, 32.86) to (38.67, 38.835) um is not inside an nwell ring"
        "pullup (pfet pd_switch) at (39.72, 32.86) to (40.8, 36.035) um is not inside an nwell ring"
        "hold (pfet pd_switch) at (40.92, 32.86) to (42, 36.035) um is not inside an nwell ring"
    }
    expect {[string first ringp [lindex $result 1]] < 0} "names ringp, which the copy lacks: $result"
}

case ring_pfet_in_ptap_ring {
    set copy [driver_copy tests/cases/driver_check_hold_in_ptap.patch]
    set result [copy_ring_check $copy]
    says $result 1 {"PASS txdriver/ringn" "PASS txdriver/ringp"}
    failed $result txdriver {"hold (pfet pd_switch) at (43.42, 20.76) to (44.5, 23.935) um is inside ptap ring ringn, not inside an nwell ring"}
}

# The ring primitives and variants that the driver places
proc ring_variants {} {
    set found {}
    dict for {name instance} [dict get [driver::read driver/txdriver.params] instances] {
        if {[string match ring_* [dict get $instance primitive]]} {
            expect {[dict get $instance variant] ne ""} "ring $name is no named variant"
            lappend found [dict get $instance primitive] [dict get $instance variant]
        }
    }
    expect {[llength $found] == 4} "the driver holds [expr {[llength $found] / 2}] rings, not two"
    return $found
}

# The planted ring_gap fault, with the driver's rings built from it
case ring_gap_in_the_driver {
    set copy [driver_copy tests/faults/ring_gap.patch [ring_variants]]
    set result [copy_ring_check $copy]
    says $result 1 {"PASS txdriver"}
    failed $result txdriver/ringn {"tap gap on the right side from (45.55, 13.55) to (45.55, 31.05) um"}
    failed $result txdriver/ringp {"tap gap on the right side from (43.55, 32.65) to (43.55, 39.55) um"}
}

# Closed loops that are not joined: the walk passes, the ring cell's own
# extraction must not
case ring_metal_off_the_tap_in_the_driver {
    set copy [driver_copy tests/cases/driver_check_ring_open.patch [ring_variants]]
    set result [copy_ring_check $copy]
    says $result 1 {"PASS txdriver"}
    foreach ring {ringn ringp} {
        set line [failed $result txdriver/$ring {"tap and metal are 2 nets, not one"}]
        expect {[string first "gap" $line] < 0} "a gap reported where the loops are whole: $line"
    }
}

# Pin check

set pythons [klayout_pythons $::python]

case pin_interpreters_found {
    expect {[llength $::pythons] >= 2} "no Python with KLayout's module, not even $::python"
    puts "      KLayout modules under [join [lmap {python version} $::pythons {list $python $version}] {, }]"
}

# The driver's GDS with one edit of tests/cases/check_edit_pin.py
proc edited {python name arguments} {
    built
    set path [file join [scratch $name] txdriver.gds]
    lassign [command $python tests/cases/check_edit_pin.py $::driver.gds $path {*}$arguments] code output
    expect {$code == 0} "cannot edit the GDS: $output"
    return $path
}

# A copy of driver/txdriver.params with one line edited, which must match once
proc params_copy {name pattern replacement} {
    set channel [open driver/txdriver.params]
    set text [read $channel]
    close $channel
    expect {[regsub -line $pattern $text $replacement text] == 1} "'$pattern' is not in driver/txdriver.params"
    set params [file join [scratch $name] txdriver.params]
    set channel [open $params w]
    puts -nonewline $channel $text
    close $channel
    return $params
}

proc pin_cases {python version} {
    set under "under $python (KLayout $version)"

    case "pin_driver_passes $under" [list apply {{python} {
        built
        says [command $python prims/pin_check.py --params driver/txdriver.params $::driver.gds] 0 {"PASS txdriver"}
    }} $python]

    case "pin_plain_labels_are_no_pins $under" [list apply {{python} {
        built
        lassign [command $python tests/cases/driver_check_labels.py list $::driver.gds] code output
        expect {$code == 0} "cannot list the labels: $output"
        foreach net {gn gp sn bias rs} {
            expect {[regexp -line "^$net \[0-9\]+/5 plain$" $output]} "no plain label $net in $::driver.gds: $output"
        }
        lassign [command $python prims/pin_check.py --params driver/txdriver.params $::driver.gds] code output
        expect {$code == 0} "exit code $code: $output"
        foreach net {gn gp sn bias rs} {
            expect {![regexp "pin $net\\M" $output]} "reports $net: $output"
        }
    }} $python]

    case "pin_on_other_layer $under" [list apply {{python} {
        set path [edited $python pin_moved {en move met3}]
        failed [command $python prims/pin_check.py --params driver/txdriver.params $path] txdriver \
            {"pin en: label on met3 (70/5), declared on met2"}
    }} $python]

    case "pin_declared_missing $under" [list apply {{python} {
        set path [edited $python pin_missing {out unlabel}]
        failed [command $python prims/pin_check.py --params driver/txdriver.params $path] txdriver \
            {"pin out: no label, declared on met4"}
    }} $python]

    # en left out of a copy of the instance file
    case "pin_port_not_declared $under" [list apply {{python} {
        built
        set params [params_copy pin_undeclared {^pin\s+en\s+met2\s*$} {}]
        failed [command $python prims/pin_check.py --params $params $::driver.gds] txdriver \
            {"pin en: label on met2 (69/5), not declared"}
    }} $python]

    # the inner nets left out of a copy of the instance file
    case "pin_plain_label_not_declared $under" [list apply {{python} {
        built
        set params [params_copy pin_net_undeclared {^net\s+gn gp sn bias rs\s*$} {net gn gp sn bias}]
        failed [command $python prims/pin_check.py --params $params $::driver.gds] txdriver \
            {"pin rs: label on met2 (69/5), not declared"}
    }} $python]

    # gn made a port by a pin shape under its label
    case "pin_plain_label_made_port $under" [list apply {{python} {
        built
        set path [file join [scratch pin_gn_port] txdriver.gds]
        lassign [command $python tests/cases/driver_check_labels.py port $::driver.gds $path gn] code output
        expect {$code == 0} "cannot make gn a port: $output"
        set line [failed [command $python prims/pin_check.py --params driver/txdriver.params $path] txdriver \
                      {"pin gn: label on met4 (71/5), not declared"}]
        expect {[string first gp $line] < 0} "reports gp, which is still plain: $line"
    }} $python]
}

foreach {interpreter version} $pythons {
    pin_cases $interpreter $version
}

# Finger check

# The driver's layout beside a copy of its schematic, edited: each edit is a
# regsub pattern and replacement, and must match exactly once
proc schematic_copy {name edits} {
    built
    set path [scratch $name]
    file copy $::driver.mag $path
    set channel [open $::driver.spice]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        expect {[regsub -line -nocase $pattern $text $replacement text] == 1} "'$pattern' is not in $::driver.spice"
    }
    set channel [open [file join $path txdriver.spice] w]
    puts -nonewline $channel $text
    close $channel
    return [file join $path txdriver]
}

case finger_driver_passes {
    built
    says [finger_check $::driver] 0 {"PASS txdriver"}
}

case finger_gain_nf_halved_at_equal_width {
    set path [schematic_copy nf_halved {{^(XMNA .*\m)nf=20\M} {\1nf=10}}]
    set line [failed [finger_check $path] txdriver {
        "device XMNA: nf 10 in the netlist, 20 fingers in the layout"
        "device XMNA: finger width 4 in the netlist, 2 in the layout"
    }]
    expect {[string first XMPA $line] < 0} "names XMPA, which is unchanged: $line"
}

case finger_switch_removed {
    set path [schematic_copy no_switch {{^XMSW2 .*\n(\+.*\n)*} {}}]
    failed [finger_check $path] txdriver {"device XMSW1: nf 20 in the netlist, 40 fingers in the layout"}
}

# signoff's LVS does not compare resistor bodies, so the finger check does
case finger_resistor_segment_longer {
    set path [schematic_copy rf_longer {{^(XRf2 .*\m)L=4\.185\M} {\1L=5.0}}]
    failed [finger_check $path] txdriver {
        "XRf2" ": L 4.185 and 5 in the netlist, 4.185 in the layout"
    }
}

case finger_capacitor_narrower {
    set path [schematic_copy ccn_narrower {{^(XCCN .*\m)W=22\M} {\1W=20}}]
    failed [finger_check $path] txdriver {
        "XCCN" ": W 20 and 22 in the netlist, 22 in the layout"
    }
}

case finger_gain_fingers_in_the_layout {
    set copy [driver_copy tests/cases/driver_check_gain_fingers.patch]
    file copy -force $::driver.spice [file join $copy build driver txdriver.spice]
    failed [finger_check [file join $copy build driver txdriver]] txdriver {
        "device XMNA: nf 20 in the netlist, 16 fingers in the layout"
        "device XMNA: finger width 2 in the netlist, 2.5 in the layout"
    }
}

run_cases
