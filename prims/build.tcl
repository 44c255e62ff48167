# Builds one primitive variant: its SPICE netlist in tclsh, then its layout in
# Magic (mag, GDS and LEF). Everything is made in a scratch folder and moved
# into place only when every view exists, so a failed cell leaves nothing.
#
#   tclsh prims/build.tcl params/pd_switch.tcl default build/prims

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
source [file join $here netlist.tcl]
source [file join $here kit.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc magic_script {here generator cell values pins folder} {
    return [string map [list @HERE@ [list $here] @GENERATOR@ [list $generator] @CELL@ [list $cell] \
                            @VALUES@ [list $values] @PINS@ [list $pins] @FOLDER@ [list $folder]] {
        if {[catch {
            source [file join @HERE@ rules.tcl]
            source [file join @HERE@ draw.tcl]
            source [file join @HERE@ @GENERATOR@.tcl]
            set draw::declared_pins @PINS@
            load @CELL@ -silent
            @GENERATOR@::draw @VALUES@
            draw::check_pins_drawn
            select top cell
            cd @FOLDER@
            save @CELL@
            gds write @CELL@.gds
            lef write @CELL@.lef
        } message]} {
            puts stderr "magic: $message\n$::errorInfo"
            exit 1
        }
        exit 0
    }]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh prims/build.tcl PARAMS VARIANT FOLDER"
    exit 2
}
lassign $argv file variant folder

if {[catch {
    set spec [params::read $file]
    set values [params::variant_values $spec $variant]
} message]} {
    fail $message
}
set primitive [dict get $spec primitive]
set cell [params::cell_name $spec $variant]
if {![file exists [file join $here $primitive.tcl]]} {
    fail "$file: no generator prims/$primitive.tcl for primitive '$primitive'"
}
if {[catch {kit::magicrc} rcfile]} {
    fail "$file: $cell: $rcfile"
}

set folder [file normalize $folder]
set scratch [file join $folder .scratch-$cell]
file delete -force $scratch
file mkdir $scratch
foreach view {mag gds lef spice} {
    file delete -force [file join $folder $cell.$view]
}

set status [catch {
    netlist::write $spec $variant $scratch
    set log [file join $scratch magic.log]
    set script [file join $scratch draw.tcl]
    set channel [open $script w]
    puts $channel [magic_script $here $primitive $cell $values [dict get $spec pins] $scratch]
    close $channel
    exec magic -dnull -noconsole -rcfile $rcfile $script >& $log < /dev/null
} message]
if {!$status} {
    foreach view {mag gds lef spice} {
        if {![file exists [file join $scratch $cell.$view]]} {
            set status 1
            set message "Magic wrote no $cell.$view"
        }
    }
}
if {$status} {
    if {[info exists log]} {
        set message [kit::magic_failure $log $message]
    }
    file delete -force $scratch
    fail "$file: $cell: $message"
}
foreach view {mag gds lef spice} {
    file rename -force [file join $scratch $cell.$view] [file join $folder $cell.$view]
}
file delete -force $scratch
puts "$cell: mag gds lef spice"
