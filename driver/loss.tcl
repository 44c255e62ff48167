# Where the driver's gain goes between schematic and layout, and what the
# sizing study's layout allowance expected at the same point
#
#   tclsh driver/loss.tcl EXTRACTED_RUN SCHEMATIC_RUN FOLDER
#
# Both runs are folders of `signoff sim signoff/txdriver.toml ac` at one point,
# holding run.sp, cells.spice and run.log.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root runner pool.tcl]
source [file join $root sizing picker.tcl]

namespace eval loss {
    variable root $::root
    variable short 1e-3
    variable gate_nets {gn gp}
    variable terminal_nets {out sn vdd vss}
    variable resistor_nets {bias rs}

    # copies of the extraction, each with these kinds of parasitic removed
    variable layout_copies {
        extracted  {}
        gate       {gate}
        terminal   {terminal}
        resistor   {resistor}
        wiring     {wiring}
        output     {wiring_output}
        miller     {wiring_miller}
        gatewiring {wiring_gate}
        junction   {junction}
        parasitics {gate terminal resistor wiring}
    }

    # copies of the study's candidate, each with these parts of the allowance removed
    variable study_copies {
        pick     {}
        gate     {gate}
        contact  {contact}
        wiring   {wiring}
        junction {junction}
        heads    {heads}
        bare     {gate contact wiring heads}
        drawn    {gate contact wiring heads drawn}
    }
}

# A plain decimal number as Magic writes one, which nan, inf and hex are not
proc loss::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The net that a node of the extraction belongs to: gn__label0xt6 is a piece
# of gn, and net_38_6_28_195__a_7720_5639t0 a node inside a resistor
proc loss::net {node} {
    if {[string match net_* $node]} {
        return resistor
    }
    regsub {__.*$} $node {} net
    return $net
}

proc loss::kind_of_resistor {a b} {
    variable gate_nets
    variable terminal_nets
    variable resistor_nets
    set net [net $a]
    if {$net ne [net $b]} {
        return other
    }
    if {$net in $gate_nets} {
        return gate
    } elseif {$net in $terminal_nets} {
        return terminal
    } elseif {$net in $resistor_nets || $net eq "resistor"} {
        return resistor
    }
    return other
}

# Which part of the wiring capacitance a capacitor is: output (from out to
# anything but a gate), miller (from out to a gate), gate (from a gate to
# anything but out and in) or other
proc loss::kind_of_capacitor {a b} {
    variable gate_nets
    set nets [list [net $a] [net $b]]
    set outputs [llength [lsearch -all -exact $nets out]]
    set gates [llength [lsearch -all -regexp $nets "^([join $gate_nets |])\$"]]
    if {$outputs == 1 && $gates == 1} {
        return miller
    } elseif {$outputs == 1 && $gates == 0} {
        return output
    } elseif {$gates && $outputs == 0 && "in" ni $nets} {
        return gate
    }
    return other
}

# One copy of the extracted cells with the kinds given removed: gate (the
# wiring resistance of gn and gp), terminal (of out, sn, vdd and vss),
# resistor (of bias, rs and the resistors' inner nodes, where Magic counts the
# heads that the kit's model holds already), wiring (every extracted
# capacitor) or one part of it (wiring_output, wiring_miller, wiring_gate),
# and junction (the gain fets' drain and source areas)
proc loss::strip {cells kinds} {
    variable gate_nets
    variable short
    set known {gate terminal resistor wiring wiring_output wiring_miller wiring_gate junction}
    foreach kind $kinds {
        if {$kind ni $known} {
            error "unknown kind of parasitic: $kind"
        }
    }
    set counts [dict create]
    foreach kind $known {
        dict set counts $kind 0
    }
    set lines {}
    foreach line [split $cells \n] {
        set fields [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $fields 0]]
        if {[string match RW* $name] || [string match CW* $name]} {
            if {[llength $fields] != 4 || ![number [lindex $fields 3]]} {
                error "unreadable parasitic: $line"
            }
        }
        if {[string match RW* $name]} {
            lassign $fields name a b value
            set kind [kind_of_resistor $a $b]
            if {$kind in $kinds} {
                set line "$name $a $b $short"
                dict incr counts $kind
            }
        } elseif {[string match CW* $name]} {
            set part wiring_[kind_of_capacitor [lindex $fields 1] [lindex $fields 2]]
            if {"wiring" in $kinds} {
                dict incr counts wiring
                continue
            }
            if {$part in $kinds} {
                dict incr counts $part
                continue
            }
        } elseif {[string match X* $name] && [regexp {sky130_fd_pr__[np]fet_01v8} $line]} {
            if {[net [lindex $fields 2]] in $gate_nets && "junction" in $kinds} {
                if {[regsub -all {\m(ad|as|pd|ps)=[^ ]+} $line {\1=0} line]} {
                    dict incr counts junction
                }
            }
        }
        lappend lines $line
    }
    foreach kind $kinds {
        if {[dict get $counts $kind] == 0} {
            error "no $kind parasitic found to remove"
        }
    }
    return [join $lines \n]
}

# One copy of the study's candidates with the parts of the allowance given
# removed. drawn gives the pfet and the mirror reference the finger counts of
# the schematic, as inv_cc and mirror draw them.
proc loss::candidates {text parts fingers} {
    variable short
    foreach part $parts {
        if {$part ni {gate contact wiring heads junction drawn}} {
            error "unknown part of the allowance: $part"
        }
    }
    set edits {
        gate     {{\mrg_finger_n=\S+} rg_finger_n=@ {\mrg_finger_p=\S+} rg_finger_p=@}
        contact  {{\mrc_n=\S+} rc_n=@ {\mrc_p=\S+} rc_p=@}
        wiring   {{\mc_wire=\S+} c_wire=0 {\mc_gate_n=\S+} c_gate_n=0 {\mc_gate_p=\S+} c_gate_p=0
                  {\mc_miller_n=\S+} c_miller_n=0 {\mc_miller_p=\S+} c_miller_p=0}
        heads    {{\mr_heads=\S+} r_heads=1e-7}
        junction {{(\n\+ ad=)[^\n]*} {\1 0 as=0 pd=0 ps=0}}
    }
    dict set edits drawn [list \
        {(\.subckt gain_pfet[^\n]*\n\.param nf=)\S+} "\\1[dict get $fingers pfet]" \
        {(\nXmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=\{wr\} l=0.15)} "\\1 nf=[dict get $fingers reference]"]
    foreach part $parts {
        foreach {pattern replacement} [dict get $edits $part] {
            set replacement [string map [list @ $short] $replacement]
            if {[regsub -all $pattern $text $replacement text] == 0} {
                error "the candidates lack the allowance's $part part: $pattern"
            }
        }
    }
    return $text
}

# Finger counts of the schematic's gain pfet and mirror reference
proc loss::schematic_fingers {cells} {
    set fingers {}
    foreach {device key} {XMPA pfet XMREF reference} {
        if {![regexp -line -nocase "^$device \[^\n\]*\\mnf=(\\d+)" $cells -> count]} {
            error "the schematic has no $device with nf"
        }
        dict set fingers $key $count
    }
    return $fingers
}

# The extraction's wiring capacitance in fF from each gate and from out to
# in, out, the gates and everything else (ground), by net
proc loss::capacitance {cells} {
    variable gate_nets
    set nets [concat $gate_nets out]
    set sums [dict create]
    foreach net $nets {
        foreach far {in out gate ground} {
            dict set sums $net $far 0.0
        }
    }
    foreach line [split $cells \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match CW* [string toupper [lindex $fields 0]]]} {
            continue
        }
        if {[llength $fields] != 4 || ![number [lindex $fields 3]]} {
            error "unreadable parasitic: $line"
        }
        lassign $fields name a b value
        foreach {near far} [list [net $a] [net $b] [net $b] [net $a]] {
            if {$near ni $nets || $near eq $far} {
                continue
            }
            if {$far in $gate_nets} {
                set far gate
            } elseif {$far ni {in out}} {
                set far ground
            }
            dict set sums $near $far [expr {[dict get $sums $near $far] + $value * 1e15}]
        }
    }
    return $sums
}

# The signoff deck with its cells and device under test replaced, and its
# control block set to the operating current and the gain at 1.4 GHz
proc loss::deck {run_sp cells_path {instance {}}} {
    if {[regsub -all -line {^\.include cells\.spice$} $run_sp ".include $cells_path" run_sp] != 1} {
        error "the signoff deck does not include cells.spice once"
    }
    if {$instance ne ""} {
        if {[regsub -all -line {^Xdut .*$} $run_sp $instance run_sp] != 1} {
            error "the signoff deck has no single Xdut"
        }
    }
    set control {.control
op
let idd_ma = -i(Vdd) * 1000
print idd_ma
ac lin 1 1.4g 1.4g
let gain_db = db(v(out) / v(in))
print gain_db
.endc}
    if {[regsub {\.control\n.*?\n\.endc} $run_sp $control run_sp] != 1} {
        error "the signoff deck has no control block"
    }
    return $run_sp
}

# The gain that signoff printed in a run folder
proc loss::signoff_gain {run} {
    set values [pool::values [pool::read_file [file join $run run.log]]]
    if {![dict exists $values gain_db]} {
        error "$run/run.log holds no gain_db"
    }
    return [dict get $values gain_db]
}

proc loss::pick_instance {} {
    variable root
    set pick [dict get [apply {{path} {source $path; return $pick}} [file join $root sizing pick.tcl]]]
    if {[dict get $pick topology] ne "psplit"} {
        error "the pick is not a psplit candidate"
    }
    return [picker::instance Xdut $pick 0]
}

proc loss::table {title copies figures base} {
    puts "$title"
    puts [format "  %-11s %8s %9s %9s" copy idd_ma gain_db change_db]
    foreach name $copies {
        set gain [dict get $figures $name gain_db]
        puts [format "  %-11s %8.4f %9.3f %+9.3f" $name [dict get $figures $name idd_ma] $gain \
                  [expr {$gain - [dict get $figures $base gain_db]}]]
    }
}

proc loss::main {extracted schematic folder} {
    variable root
    variable layout_copies
    variable study_copies
    set cells [pool::read_file [file join $extracted cells.spice]]
    set run_sp [pool::read_file [file join $extracted run.sp]]
    set schematic_cells [pool::read_file [file join $schematic cells.spice]]
    set schematic_sp [pool::read_file [file join $schematic run.sp]]
    set candidates [pool::read_file [file join $root sizing candidates.spice]]
    set fingers [schematic_fingers $schematic_cells]
    set instance [pick_instance]
    if {$run_sp ne $schematic_sp} {
        error "the two runs were not made at one point: their decks differ"
    }

    # The folder is emptied first, so one that holds a run, the project or
    # the working folder is refused
    set folder [file normalize $folder]
    foreach held [list $extracted $schematic $root [pwd]] {
        if {[pool::holds $folder $held]} {
            error "$folder would be emptied, and it holds $held"
        }
    }
    file delete -force $folder

    # The copies stay out of the decks' folders, because ngspice looks for the
    # kit's relative includes (corners/ss.spice includes all.spice) beside the
    # deck first, and a file of ours with such a name would replace the kit's.
    set cells_folder [file join $folder cells]
    file mkdir $cells_folder

    set jobs {}
    foreach {name kinds} $layout_copies {
        set path [file join $cells_folder layout-$name.spice]
        pool::write $path [strip $cells $kinds]\n
        lappend jobs [list layout-$name [file join $folder layout-$name] [deck $run_sp $path]]
    }
    set path [file join $cells_folder schematic.spice]
    pool::write $path $schematic_cells
    lappend jobs [list schematic [file join $folder schematic] [deck $schematic_sp $path]]
    foreach {name parts} $study_copies {
        set path [file join $cells_folder study-$name.spice]
        pool::write $path [candidates $candidates $parts $fingers]
        lappend jobs [list study-$name [file join $folder study-$name] [deck $schematic_sp $path $instance]]
    }

    set results [pool::require [pool::run $jobs]]
    set figures {}
    dict for {name result} $results {
        set values [pool::values [dict get $result log]]
        foreach figure {idd_ma gain_db} {
            if {![dict exists $values $figure]} {
                error "$name printed no $figure"
            }
            dict set figures $name $figure [dict get $values $figure]
        }
    }

    # The unchanged copies must give signoff's own figures
    foreach {name run} [list layout-extracted $extracted schematic $schematic] {
        set ours [dict get $figures $name gain_db]
        set theirs [signoff_gain $run]
        if {abs($ours - $theirs) > 0.01} {
            error "$name gives $ours dB here and $theirs dB in signoff's run"
        }
    }

    set layout {}
    foreach {name kinds} $layout_copies {
        dict set layout $name [dict get $figures layout-$name]
    }
    dict set layout schematic [dict get $figures schematic]
    set study {}
    foreach {name parts} $study_copies {
        dict set study $name [dict get $figures study-$name]
    }
    puts "wiring capacitance of the extraction (fF)"
    puts [format "  %-11s %8s %8s %8s %8s" net in out gate ground]
    dict for {net sums} [capacitance $cells] {
        puts [format "  %-11s %8.2f %8.2f %8.2f %8.2f" $net {*}[lmap far {in out gate ground} {dict get $sums $far}]]
    }
    table "extracted driver, each kind of parasitic removed" [dict keys $layout] $layout extracted
    table "sizing pick with its allowance, each part removed" [dict keys $study] $study pick
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh driver/loss.tcl EXTRACTED_RUN SCHEMATIC_RUN FOLDER"
        exit 2
    }
    if {[catch {loss::main {*}$argv} message]} {
        puts stderr "loss: $message"
        exit 1
    }
}
