# SPICE netlists of the primitive variants, written from the same parameter
# values as the layout by each generator's own netlist procedure. W is the
# total width over all fingers and nf the finger count, as the kit's models and
# signoff's LVS expect.
#
#   tclsh prims/netlist.tcl params/pd_switch.tcl default build/prims

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]

namespace eval netlist {
    variable here $here
}

proc netlist::number {value} {
    return [format %.6g $value]
}

proc netlist::fet_model {type} {
    return [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} $type]
}

# The netlist text of one variant
proc netlist::text {spec variant} {
    set values [params::variant_values $spec $variant]
    set primitive [dict get $spec primitive]
    set generator [file join $::netlist::here $primitive.tcl]
    if {[info commands ::${primitive}::netlist] eq ""} {
        if {![file exists $generator]} {
            error "no generator prims/$primitive.tcl for primitive '$primitive'"
        }
        namespace eval ::draw {}
        uplevel #0 [list source $generator]
    }
    if {[info commands ::${primitive}::netlist] eq ""} {
        error "prims/$primitive.tcl has no netlist procedure"
    }
    set cell [params::cell_name $spec $variant]
    set body [::${primitive}::netlist $cell $values]
    return "* $cell, written by prims/netlist.tcl from [dict get $spec file]\n$body\n"
}

proc netlist::write {spec variant folder} {
    set cell [params::cell_name $spec $variant]
    set path [file join $folder $cell.spice]
    set channel [open $path w]
    puts -nonewline $channel [text $spec $variant]
    close $channel
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh prims/netlist.tcl PARAMS VARIANT FOLDER"
        exit 2
    }
    lassign $argv file variant folder
    if {[catch {
        set spec [params::read $file]
        file mkdir $folder
        puts [netlist::write $spec $variant $folder]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}
