# SPICE netlists of the primitive variants, written from the same parameter
# values as the layout. W is the total width over all fingers and nf the
# finger count, as the kit's models and signoff's LVS expect.
#
#   tclsh prims/netlist.tcl params/pd_switch.tcl default build/prims

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]

namespace eval netlist {}

proc netlist::number {value} {
    return [format %.6g $value]
}

proc netlist::fet_model {type} {
    return [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} $type]
}

proc netlist::pd_switch {cell values} {
    set fingers [dict get $values fingers]
    set total [expr {[dict get $values width] * $fingers}]
    return [join [list \
        ".subckt $cell d g s b" \
        "XM1 d g s b [fet_model [dict get $values type]] W=[number $total] L=[number [dict get $values length]] nf=$fingers" \
        ".ends $cell"] \n]
}

# Inverters A and B share the source pins. The dummy at each row end has its
# gate and outer side on the row's source; its inner side is the end column,
# which belongs to inverter A when both pair counts are odd.
proc netlist::inv_cc {cell values} {
    set length [number [dict get $values length]]
    set pairs(a) [dict get $values pairs_a]
    set pairs(b) [dict get $values pairs_b]
    set end_net [expr {$pairs(a) % 2 && $pairs(b) % 2 ? "outa" : ""}]
    set lines [list ".subckt $cell ina_n ina_p outa inb_n inb_p outb sn sp vss vdd"]
    foreach {type row source body} {nfet n sn vss pfet p sp vdd} {
        set width [dict get $values width_$row]
        set model [fet_model $type]
        set prefix [string toupper [string index $type 0]]
        foreach side {a b} {
            set fingers [expr {2 * $pairs($side)}]
            set total [number [expr {$width * $fingers}]]
            lappend lines "XM$prefix[string toupper $side] out$side in${side}_$row $source $body $model W=$total L=$length nf=$fingers"
        }
        set inner [expr {$end_net eq "" ? $source : $end_net}]
        foreach index {1 2} {
            lappend lines "XD$prefix$index $inner $source $source $body $model W=[number $width] L=$length nf=1"
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}

# The netlist text of one variant
proc netlist::text {spec variant} {
    set values [params::variant_values $spec $variant]
    set primitive [dict get $spec primitive]
    if {[info commands ::netlist::$primitive] eq ""} {
        error "prims/netlist.tcl has no netlister for $primitive"
    }
    set cell [params::cell_name $spec $variant]
    set body [$primitive $cell $values]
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
