#   tclsh prims/finger_check.tcl [CELL...]    CELL is a path such as build/prims/pd_switch_default or build/driver/txdriver

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
source [file join $here kit.tcl]

namespace eval finger {
    variable root [file dirname $here]
    variable tolerance 0.0025
}

# SPICE reading

# Lines of a netlist as {number text}, continuation lines joined to the line
# that they continue
proc finger::lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number continues nothing: $line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc finger::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name=$value is not a positive number"
    }
    if {[string tolower $name] in {nf m} && ![string is entier -strict $value]} {
        error "$name=$value is not a whole number"
    }
}

# One device line: name, nets, model, then NAME=VALUE parameters. A quoted
# value may hold spaces, as xschem writes the kit's area expressions.
proc finger::device {line} {
    set words [regexp -all -inline {(?:[^\s'"]|'[^']*'|"[^"]*")+} $line]
    if {[llength $words] < 4} {
        error "too few fields"
    }
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set model [lindex $words $first-1]
    set nets [lrange $words 1 $first-2]
    if {[llength $nets] < 2 || ![regexp {^[A-Za-z_]} $model]} {
        error "no model after its nets"
    }
    set values [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> name value]} {
            error "'$word' is not NAME=VALUE"
        }
        if {[string tolower $name] in {w l nf m}} {
            regexp {^(['"])(.*)\1$} $value -> quote value
            positive $name $value
        }
        dict set values [string tolower $name] $value
    }
    return [dict create name [lindex $words 0] nets $nets model $model values $values]
}

# The subcircuit of a cell: its ports and devices
proc finger::subcircuit {path cell} {
    set ports {}
    set devices {}
    set state before
    foreach entry [lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {$state ne "before"} {
                error "line $number: a second .subckt"
            }
            if {[lindex $words 1] ne $cell} {
                error "line $number: .subckt [lindex $words 1], not $cell"
            }
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            set state inside
        } elseif {$card eq ".ends"} {
            if {$state ne "inside"} {
                error "line $number: .ends without .subckt"
            }
            set state after
        } elseif {$card eq ".end" && $state ne "inside"} {
            continue
        } elseif {$state ne "inside"} {
            error "line $number: '$line' is outside the subcircuit"
        } elseif {[string index $card 0] eq "."} {
            error "line $number: unexpected card '$line'"
        } elseif {[catch {device $line} device]} {
            error "line $number: garbled device line ($device): $line"
        } else {
            foreach other $devices {
                if {[dict get $other name] eq [dict get $device name]} {
                    error "line $number: device [dict get $device name] is named twice"
                }
            }
            lappend devices $device
        }
    }
    if {$state eq "before"} {
        error "no .subckt $cell"
    }
    if {$state ne "after"} {
        error "no .ends after .subckt $cell"
    }
    return [dict create ports $ports devices $devices]
}

# Extraction in Magic

proc finger::magic_script {cells} {
    return [string map [list @CELLS@ [list $cells]] {
        foreach {cell layout folder} @CELLS@ {
            puts "finger_check: $folder"
            if {[catch {
                load [file rootname $layout] -silent
                cd $folder
                extract path $folder
                extract no all
                extract all
                ext2spice lvs
                ext2spice hierarchy off
                ext2spice subcircuit top on
                ext2spice merge none
                ext2spice -o [file join $folder $cell.spice]
            } message]} {
                set channel [open [file join $folder error] w]
                puts $channel $message
                close $channel
            }
        }
        quit -noprompt
    }]
}

proc finger::has_subcells {layout} {
    set channel [open $layout]
    set text [read $channel]
    close $channel
    return [regexp -line {^use } $text]
}

proc finger::extract {cells scratch} {
    set rcfile [kit::magicrc]

    # Put cells of one name in different Magic sessions, because Magic keeps a
    # loaded cell in memory and would not read the second file. A cell with
    # subcells gets a session of its own for the same reason.
    set batches [dict create]
    set blocks 0
    foreach {cell layout folder} $cells {
        if {[has_subcells $layout]} {
            set index block[incr blocks]
        } else {
            set index [incr seen($cell)]
        }
        dict lappend batches $index $cell [file normalize $layout] $folder
        file mkdir $folder
    }
    dict for {index batch} $batches {
        set script [file join $scratch batch$index.tcl]
        set channel [open $script w]
        puts $channel [magic_script $batch]
        close $channel
        set log [file join $scratch batch$index.log]
        set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script >& $log < /dev/null} message options]
        if {$status && [lindex [dict get $options -errorcode] 0] ni {CHILDSTATUS NONE}} {
            error "cannot run Magic: $message"
        }

        # a cell left without result or error gets Magic's last line about it
        set channel [open $log]
        set said [dict create]
        set current ""
        foreach line [split [read $channel] \n] {
            if {[regexp {^finger_check: (.*)$} $line -> current]} {
                continue
            }
            if {$current ne "" && [string trim $line] ne ""} {
                dict set said $current [string trim $line]
            }
        }
        close $channel
        foreach {cell layout folder} $batch {
            if {![file exists [file join $folder $cell.spice]] && ![file exists [file join $folder error]]} {
                set channel [open [file join $folder error] w]
                puts $channel "Magic wrote no netlist ([lookup $said $folder {no output}])"
                close $channel
            }
        }
    }
}

# Extraction result of one cell, or an error saying why there is none
proc finger::extracted {cell folder} {
    set error_file [file join $folder error]
    if {[file exists $error_file]} {
        set channel [open $error_file]
        set message [string trim [read $channel]]
        close $channel
        error "extraction failed: $message"
    }
    set path [file join $folder $cell.spice]
    if {![file exists $path]} {
        error "Magic wrote no extracted netlist"
    }
    if {[catch {subcircuit $path $cell} result]} {
        error "extracted netlist: $result"
    }
    return $result
}

# Comparison

proc finger::value {number} {
    return [format %.6g $number]
}

proc finger::same {first second} {
    variable tolerance
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a [lsort -real $first] b [lsort -real $second] {
        if {abs($a - $b) > $tolerance} {
            return 0
        }
    }
    return 1
}

proc finger::distinct {numbers} {
    variable tolerance
    set kept {}
    foreach number [lsort -real $numbers] {
        if {![llength $kept] || $number - [lindex $kept end] > $tolerance} {
            lappend kept $number
        }
    }
    return [join [lmap number $kept {value $number}] " and "]
}

# Nets by name where both sides know the name (the ports, and the inner
# nets that the layout labels and the netlist names alike), every other net
# as (internal)
proc finger::terminals {device names} {
    return [lmap net [dict get $device nets] {expr {$net in $names ? $net : "(internal)"}}]
}

proc finger::nets {netlist} {
    set nets {}
    foreach device [dict get $netlist devices] {
        lappend nets {*}[dict get $device nets]
    }
    return [lsort -unique $nets]
}

# A fet's group: model, gate, drain and source either way round, the rest
proc finger::fet_key {device names} {
    set nets [terminals $device $names]
    return [list [dict get $device model] [lindex $nets 1] [lsort [list [lindex $nets 0] [lindex $nets 2]]] [lrange $nets 3 end]]
}

proc finger::lookup {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc finger::parameter {device name default} {
    return [lookup [dict get $device values] $name $default]
}

# W and L of a device other than a fet, - where it gives none
proc finger::size_of {device} {
    return [list [parameter $device w -] [parameter $device l -]]
}

proc finger::devices_named {names} {
    if {[llength $names] == 1} {
        return "device [lindex $names 0]"
    }
    return "devices [join $names {, }]"
}

# Compare one for one where the counts agree, else only the values that occur
proc finger::differ {expected found} {
    if {[llength $expected] == [llength $found]} {
        return [expr {![same $expected $found]}]
    }
    return [expr {[distinct $expected] ne [distinct $found]}]
}

proc finger::compare {netlist layout} {
    set problems {}
    set ports [dict get $netlist ports]
    foreach port $ports {
        if {$port ni [dict get $layout ports]} {
            lappend problems "port $port of the netlist is no port in the layout"
        }
    }
    foreach port [dict get $layout ports] {
        if {$port ni $ports} {
            lappend problems "port $port of the layout is not in the netlist"
        }
    }

    set layout_nets [nets $layout]
    set names $ports
    foreach net [nets $netlist] {
        if {$net in $layout_nets} {
            lappend names $net
        }
    }

    # a model with nf on any netlist line is counted in fingers
    set fet_models {}
    foreach device [dict get $netlist devices] {
        if {[dict exists $device values nf]} {
            lappend fet_models [dict get $device model]
        }
    }

    # netlist side
    set fets [dict create]
    set others [dict create]
    set expected [dict create]
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        set model [dict get $device model]
        set copies [parameter $device m 1]
        if {$model ni $fet_models} {
            dict lappend others $model $name
            dict set expected $model [expr {[lookup $expected $model 0] + $copies}]
            for {set copy 0} {$copy < $copies} {incr copy} {
                lappend other_sizes($model) [size_of $device]
            }
            continue
        }
        if {[llength [dict get $device nets]] < 3 || ![dict exists $device values w] || ![dict exists $device values l]} {
            lappend problems "device $name of $model has no drain, gate and source, W or L to compare"
            continue
        }
        set fingers [parameter $device nf 1]
        set key [fet_key $device $names]
        dict lappend fets $key [list $name [expr {$copies == 1 ? $fingers : "${fingers}x$copies"}]]
        set width [expr {double([dict get $device values w]) / $fingers}]
        for {set finger 0} {$finger < $fingers * $copies} {incr finger} {
            lappend widths($key) $width
            lappend lengths($key) [dict get $device values l]
        }
    }

    # layout side, one extracted device a finger
    set found [dict create]
    foreach device [dict get $layout devices] {
        set name [dict get $device name]
        set model [dict get $device model]
        if {$model ni $fet_models} {
            dict set found $model [expr {[lookup $found $model 0] + [parameter $device m 1]}]
            for {set copy 0} {$copy < [parameter $device m 1]} {incr copy} {
                lappend found_other_sizes($model) [size_of $device]
            }
            continue
        }
        if {[parameter $device nf 1] != 1 || [parameter $device m 1] != 1} {
            lappend problems "extracted device $name carries nf or m, so it is not one device a finger"
            continue
        }
        if {[llength [dict get $device nets]] < 3 || ![dict exists $device values w] || ![dict exists $device values l]} {
            lappend problems "extracted device $name of $model has no drain, gate and source, W or L to compare"
            continue
        }
        set key [fet_key $device $names]
        if {![info exists terminals($key)]} {
            set terminals($key) [terminals $device $names]
        }
        lappend found_widths($key) [dict get $device values w]
        lappend found_lengths($key) [dict get $device values l]
    }

    # fets by fingers
    dict for {key members} $fets {
        set label [devices_named [lmap member $members {lindex $member 0}]]
        set counts "nf [join [lmap member $members {lindex $member 1}] +] in the netlist"
        if {![info exists found_widths($key)]} {
            lappend problems "$label: $counts, no fingers in the layout"
            continue
        }
        if {[llength $found_widths($key)] != [llength $widths($key)]} {
            lappend problems "$label: $counts, [llength $found_widths($key)] fingers in the layout"
        }
        if {[differ $widths($key) $found_widths($key)]} {
            lappend problems "$label: finger width [distinct $widths($key)] in the netlist, [distinct $found_widths($key)] in the layout"
        }
        if {[differ $lengths($key) $found_lengths($key)]} {
            lappend problems "$label: L [distinct $lengths($key)] in the netlist, [distinct $found_lengths($key)] in the layout"
        }
    }
    foreach key [array names found_widths] {
        if {![dict exists $fets $key]} {
            lappend problems "[llength $found_widths($key)] fingers of [lindex $key 0] on [join $terminals($key)] in the layout, no device in the netlist"
        }
    }

    # other devices by count
    dict for {model names} $others {
        set count [dict get $expected $model]
        set layout_count [lookup $found $model 0]
        if {$count != $layout_count} {
            lappend problems "[devices_named $names]: $count of $model in the netlist, $layout_count in the layout"
            continue
        }

        # the same W and L one for one, because LVS does not compare resistor bodies
        foreach axis {0 1} letter {W L} {
            set expected_sizes [lmap size $other_sizes($model) {lindex $size $axis}]
            set found_sizes [lmap size $found_other_sizes($model) {lindex $size $axis}]
            if {[lsearch -exact [concat $expected_sizes $found_sizes] -] >= 0} {
                if {[lsort $expected_sizes] ne [lsort $found_sizes]} {
                    lappend problems "[devices_named $names]: $letter given on some $model devices only"
                }
                continue
            }
            if {![same $expected_sizes $found_sizes]} {
                lappend problems "[devices_named $names]: $letter [distinct $expected_sizes] in the netlist, [distinct $found_sizes] in the layout"
            }
        }
    }
    dict for {model count} $found {
        if {![dict exists $others $model]} {
            lappend problems "$count devices of $model in the layout, none in the netlist"
        }
    }
    return $problems
}

# Cells to check

proc finger::default_cells {} {
    variable root
    set folder [file join $root build prims]
    set cells {}
    foreach file [lsort [glob -nocomplain -directory [file join $root params] *.tcl]] {
        if {[catch {params::read $file} spec]} {
            error $spec
        }
        foreach variant [dict keys [dict get $spec variants]] {
            lappend cells [file join $folder [params::cell_name $spec $variant]]
        }
    }
    foreach file [glob -nocomplain -directory $folder *.spice *.mag] {
        lappend cells [file rootname $file]
    }
    return [lsort -unique $cells]
}

proc finger::main {arguments} {
    variable root
    if {[lsearch -glob $arguments -*] >= 0} {
        puts stderr "usage: tclsh prims/finger_check.tcl \[CELL...\]"
        exit 2
    }
    if {[llength $arguments]} {
        set cells [lmap path $arguments {
            expr {[file extension $path] in {.spice .mag} ? [file rootname $path] : $path}
        }]
    } elseif {[catch {default_cells} cells]} {
        puts "FAIL $cells"
        exit 1
    }
    if {![llength $cells]} {
        puts "FAIL no cells in build/prims"
        exit 1
    }

    set scratch [file join $root build finger_check [pid]]
    file delete -force $scratch
    file mkdir $scratch

    # missing inputs
    set problems [dict create]
    set runnable {}
    set index 0
    foreach path $cells {
        set cell [file tail $path]
        set folder [file join $scratch [incr index]]
        dict set problems $index {}
        foreach {view what} {mag layout spice netlist} {
            if {![file readable $path.$view]} {
                dict lappend problems $index "no $what $path.$view"
            }
        }
        if {![llength [dict get $problems $index]]} {
            lappend runnable $cell $path.mag $folder
        }
    }

    if {[llength $runnable] && [catch {extract $runnable $scratch} message]} {
        foreach {cell layout folder} $runnable {
            dict lappend problems [file tail $folder] "cannot extract: $message"
        }
        set runnable {}
    }

    foreach {cell layout folder} $runnable {
        set index [file tail $folder]
        if {[catch {subcircuit [file rootname $layout].spice $cell} netlist]} {
            dict lappend problems $index "netlist [file rootname $layout].spice: $netlist"
            continue
        }
        if {[catch {extracted $cell $folder} layout_netlist]} {
            dict lappend problems $index $layout_netlist
            continue
        }
        dict lappend problems $index {*}[compare $netlist $layout_netlist]
    }
    file delete -force $scratch
    catch {file delete [file dirname $scratch]}

    set failed 0
    set index 0
    foreach path $cells {
        set found [dict get $problems [incr index]]
        if {[llength $found]} {
            puts "FAIL [file tail $path]: [join $found {; }]"
            incr failed
        } else {
            puts "PASS [file tail $path]"
        }
    }
    exit [expr {$failed > 0}]
}

finger::main $argv
