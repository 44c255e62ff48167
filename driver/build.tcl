# Builds the driver's layout views (mag, GDS, LEF) from driver/txdriver.params
# and driver/txdriver.tcl, on the primitive cells that make prims wrote.
#
#   tclsh driver/build.tcl build/driver

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here params.tcl]
source [file join $root prims kit.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh driver/build.tcl FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
set prims [file join $root build prims]

if {[catch {kit::magicrc} rcfile]} {
    fail "txdriver: $rcfile"
}
if {[catch {driver::read [file join $here txdriver.params]} spec]} {
    fail $spec
}

# An instance whose values match no named variant gets a cell of its own,
# built here from a parameter file that extends its primitive's
set cells [dict create]
set own [file join $folder cells]
file delete -force $own
dict for {name instance} [dict get $spec instances] {
    set cell [dict get $instance cell]
    if {$cell eq ""} {
        set primitive [dict get $instance primitive]
        file mkdir $own
        set file [file join $own $primitive$name.tcl]
        set channel [open $file w]
        puts $channel "extends [file join $root params $primitive.tcl]"
        puts $channel "variant driver$name [list [dict get $instance values]]"
        close $channel
        if {[catch {exec tclsh [file join $root prims build.tcl] $file driver$name $own 2>@1} message]} {
            fail "txdriver: instance $name: $message"
        }
        set cell ${primitive}_driver$name
    } elseif {![file exists [file join $prims $cell.mag]]} {
        fail "txdriver: instance $name: no $cell.mag in build/prims (run make prims)"
    }
    dict set cells $name $cell
}

set scratch [file join $folder .scratch]
file delete -force $scratch
file mkdir $scratch
foreach view {mag gds lef} {
    file delete -force [file join $folder txdriver.$view]
}
set script [file join $scratch draw.tcl]
set channel [open $script w]
puts $channel [string map [list @PRIMS@ [list $root/prims] @DRIVER@ [list $here] @CELLS@ [list $cells] \
                              @PINS@ [list [dict get $spec pins]] @PATHS@ [list [list $prims $own]] @FOLDER@ [list $scratch]] {
    if {[catch {
        foreach path @PATHS@ {
            addpath $path
        }
        source [file join @PRIMS@ rules.tcl]
        source [file join @PRIMS@ draw.tcl]
        source [file join @DRIVER@ txdriver.tcl]
        set draw::declared_pins @PINS@
        txdriver::draw @CELLS@
        draw::check_pins_drawn
        select top cell
        cd @FOLDER@
        save txdriver
        gds write txdriver.gds
        lef write txdriver.lef
    } message]} {
        puts stderr "magic: $message\n$::errorInfo"
        exit 1
    }
    exit 0
}]
close $channel
set log [file join $scratch magic.log]
if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script >& $log < /dev/null} message]} {
    fail "txdriver: [kit::magic_failure $log $message]"
}
foreach view {mag gds lef} {
    if {![file exists [file join $scratch txdriver.$view]]} {
        fail "txdriver: Magic wrote no txdriver.$view"
    }
}
foreach view {mag gds lef} {
    file rename -force [file join $scratch txdriver.$view] [file join $folder txdriver.$view]
}
file delete -force $scratch
puts "txdriver: mag gds lef"
