# Proves that every guard ring of the cells given is one closed loop of tap
# and one of metal 1 around its inner area, with the metal on the tap's net,
# and that every device of a block lies inside a ring of its own kind.
#
#   tclsh prims/ring_check.tcl [--params FILE] [CELL...]   (default: every ring variant)
#
# A ring cell records its ring in the "ring" property of its .mag: the kind
# (ptap or nwell), the inner area x1 y1 x2 y2 and the ring width, in um. The
# check walks the ring's centre line in Magic and asks at every step whether
# tap and metal 1 are there. A closed centre line covered by each layer is a
# closed loop of that layer. Steps are 0.1 um, less than the least spacing of
# tap (0.27 um) and metal 1 (0.14 um), so any gap wider than a step is found,
# and a narrower one is a spacing error that DRC finds. Magic's extraction of
# the cell must then hold the tap and the metal as one net.
#
# A block such as the driver records no ring of its own. Its rings are the
# instances whose cells record one, and each is walked in the block, moved by
# the instance's placement. The block's instance file (--params, by default
# driver/CELL.params) names the primitive of every instance, and from it the
# kind of ring that each device needs.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here params.tcl]
source [file join $here kit.tcl]
source [file join $root driver params.tcl]

namespace eval ring_check {
    variable step 0.1
    variable layers {
        ptap  {tap psd,psc metal metal1,mcon,via1}
        nwell {tap nsd,nsc metal metal1,mcon,via1}
    }
    variable tolerance 0.001
}

# Every variant of the ring primitives, as build/prims/CELL
proc ring_check::default_cells {} {
    set cells {}
    foreach file [lsort [glob -nocomplain [file join $::root params ring_*.tcl]]] {
        set spec [params::read $file]
        foreach variant [dict keys [dict get $spec variants]] {
            lappend cells [file join $::root build prims [params::cell_name $spec $variant]]
        }
    }
    return $cells
}

# The Magic script. Each cell gives one RESULT line: its own ring's problems,
# or its ring instances with their problems and every instance's box.
proc ring_check::script {cells scratch} {
    variable step
    variable layers
    return [string map [list @STEP@ $step @LAYERS@ [list $layers] @SCRATCH@ [list $scratch] @CELLS@ [list $cells]] {
        proc covered {x y types} {
            box [format %.3fum $x] [format %.3fum $y] [format %.3fum [expr {$x + 0.005}]] [format %.3fum [expr {$y + 0.005}]]
            select area $types
            return [expr {[lindex [what -list] 0] ne ""}]
        }

        # Walk one straight stretch and return its uncovered spans
        proc gaps {x1 y1 x2 y2 types} {
            set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
            set count [expr {max(1, int(ceil($length / @STEP@)))}]
            set spans {}
            set start ""
            for {set index 0} {$index <= $count} {incr index} {
                set x [expr {round(($x1 + ($x2 - $x1) * $index / double($count)) / 0.005) * 0.005}]
                set y [expr {round(($y1 + ($y2 - $y1) * $index / double($count)) / 0.005) * 0.005}]
                if {![covered $x $y $types]} {
                    if {$start eq ""} {
                        set start [list $x $y]
                    }
                    set last [list $x $y]
                } elseif {$start ne ""} {
                    lappend spans [list {*}$start {*}$last]
                    set start ""
                }
            }
            if {$start ne ""} {
                lappend spans [list {*}$start {*}$last]
            }
            return $spans
        }

        proc ring_record {ring} {
            if {[llength $ring] != 6} {
                error "ring property '$ring' is not kind x1 y1 x2 y2 width"
            }
            if {![dict exists @LAYERS@ [lindex $ring 0]]} {
                error "ring of unknown kind '[lindex $ring 0]'"
            }
            foreach value [lrange $ring 1 end] {
                if {![string is double -strict $value]} {
                    error "ring property '$ring' is not kind x1 y1 x2 y2 width"
                }
            }
            return $ring
        }

        # Gaps of tap and metal along the centre line of a ring
        proc walk {kind x1 y1 x2 y2 width} {
            set half [expr {$width / 2.0}]
            set left [expr {$x1 - $half}]
            set right [expr {$x2 + $half}]
            set bottom [expr {$y1 - $half}]
            set top [expr {$y2 + $half}]
            set sides [list bottom [list $left $bottom $right $bottom] top [list $left $top $right $top] \
                           left [list $left $bottom $left $top] right [list $right $bottom $right $top]]
            set found {}
            foreach {layer types} [dict get @LAYERS@ $kind] {
                foreach {side line} $sides {
                    foreach span [gaps {*}$line $types] {
                        lassign [lmap value $span {format %.8g $value}] ax ay bx by
                        lappend found "$layer gap on the $side side from ($ax, $ay) to ($bx, $by) um"
                    }
                }
            }
            select clear
            return $found
        }

        # The metal must reach the tap: the extraction of the ring's cell holds
        # one net for the whole ring, which for a p-tap ring is the substrate.
        proc one_net {cell kind folder} {
            file mkdir $folder
            extract path $folder
            extract all
            set channel [open [file join $folder $cell.ext]]
            set text [read $channel]
            close $channel
            set nets [lsort -unique [regexp -all -inline -line {^node "[^"]*"} $text]]
            if {$kind eq "ptap"} {
                regexp -line {^substrate ("[^"]*")} $text -> substrate
                set nets [lsort -unique [concat $nets [list "node $substrate"]]]
            }
            if {[llength $nets] != 1} {
                return [list "tap and metal are [llength $nets] nets, not one: [join $nets {, }]"]
            }
            return {}
        }

        proc microns {values} {
            set scale [cif scale out]
            return [lmap value $values {format %.4f [expr {$value * $scale}]}]
        }

        proc own_ring {cell ring} {
            set found [walk {*}$ring]
            lappend found {*}[one_net $cell [lindex $ring 0] [file join @SCRATCH@ $cell]]
            return [list own $found]
        }

        # Rings of the instances. Expanding the cell makes the subcells' paint
        # visible to "select area". Each ring's inner area is moved into the
        # cell by Magic itself, with the instance made the edit cell and the
        # box given in its coordinates, so any orientation is handled.
        #
        # The walk sees the paint of the cell and of every subcell together. It
        # proves a closed loop of tap and of metal at each ring's place, but not
        # that the ring's own cell alone closes it: the block's wiring on metal
        # 1 may bridge a cut in the ring's metal, which still closes the loop.
        # The one-net proof is made on the ring's cell by itself; which net the
        # ring is on in the block is left to LVS.
        proc instance_rings {cell} {
            select top cell
            expand
            set rings {}
            set boxes {}
            foreach instance [cellname list childinst $cell] {
                select cell $instance
                set child [instance list celldef]
                if {"available" ni [cellname list flags $child]} {
                    error "instance $instance: Magic could not read its cell $child"
                }
                lappend boxes [list $instance $child {*}[microns [box values]]]
                set ring [cellname property $child ring]
                if {$ring eq ""} {
                    continue
                }
                if {[catch {ring_record $ring} message]} {
                    lappend rings [list $instance $child "" {} [list "cannot check: $message"]]
                    continue
                }
                lassign $ring kind x1 y1 x2 y2 width
                edit
                box values ${x1}um ${y1}um ${x2}um ${y2}um -edit
                set area [list {*}[microns [box values]] $width]
                select top cell
                edit
                lappend rings [list $instance $child $kind $area [walk $kind {*}$area]]
            }
            select clear
            if {![llength $rings]} {
                error "no ring recorded in the cell or in any instance"
            }

            # Loading a ring's cell makes it the top, so this comes last
            set checked [dict create]
            set rings [lmap entry $rings {
                lassign $entry instance child kind area found
                if {$kind ne ""} {
                    if {![dict exists $checked $child]} {
                        load $child -silent
                        dict set checked $child [one_net $child $kind [file join @SCRATCH@ $cell $child]]
                    }
                    lappend found {*}[dict get $checked $child]
                }
                list $instance $child $kind $area $found
            }]
            return [list instances $rings $boxes]
        }

        foreach path @CELLS@ {
            set cell [file tail $path]
            if {[catch {
                cd [file dirname $path]
                load $cell -silent
                select top cell
                set ring [property ring]
                if {$ring ne ""} {
                    set result [own_ring $cell [ring_record $ring]]
                } else {
                    set result [instance_rings $cell]
                }
                puts "RESULT [list $cell {*}$result]"
            } message]} {
                puts "RESULT [list $cell own [list "cannot check: $message"]]"
            }
        }
        exit 0
    }]
}

# Run Magic on a group of cells; the output, or an error with its tail
proc ring_check::magic {cells folder rcfile} {
    file mkdir $folder
    set script [file join $folder check.tcl]
    set channel [open $script w]
    puts $channel [script $cells $folder]
    close $channel
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output]} {
        error "Magic failed: [string range $output end-2000 end]"
    }
    return $output
}

# The kind of ring that each device primitive needs; resistors and
# capacitors need none
proc ring_check::needed {primitive values} {
    switch -- $primitive {
        inv_cc {
            return ptap
        }
        pd_switch - mirror {
            return [dict get {nfet ptap pfet nwell} [dict get $values type]]
        }
        res_fb - cap_mim {
            return ""
        }
    }
    error "no ring rule for primitive $primitive"
}

proc ring_check::article {kind} {
    return [expr {[string index $kind 0] in {a e i o u n} ? "an $kind" : "a $kind"}]
}

proc ring_check::inside {inner box} {
    variable tolerance
    lassign $inner x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    return [expr {$bx1 >= $x1 - $tolerance && $by1 >= $y1 - $tolerance
                  && $bx2 <= $x2 + $tolerance && $by2 <= $y2 + $tolerance}]
}

# Every device instance of the block inside a ring of the kind it needs
proc ring_check::containment {params rings boxes} {
    set spec [driver::read $params]
    set problems {}
    set placed [dict create]
    foreach entry $boxes {
        dict set placed [lindex $entry 0] [lrange $entry 1 end]
    }
    dict for {name instance} [dict get $spec instances] {
        if {![dict exists $placed $name]} {
            lappend problems "instance $name of $params is not in the layout"
        }
    }
    dict for {name entry} $placed {
        if {![dict exists $spec instances $name]} {
            lappend problems "instance $name ([lindex $entry 0]) is not in $params"
        }
    }

    set kinds [dict create]
    foreach ring $rings {
        lassign $ring name child kind area
        if {$kind eq "" || ![dict exists $spec instances $name]} {
            continue
        }
        dict set kinds $name $kind
        set primitive [dict get $spec instances $name primitive]
        if {$primitive ni {ring_ptap ring_nwell}} {
            lappend problems "instance $name records [article $kind] ring, but is a $primitive in $params"
        } elseif {[dict get {ring_ptap ptap ring_nwell nwell} $primitive] ne $kind} {
            lappend problems "instance $name is a $primitive in $params, but its cell records [article $kind] ring"
        }
    }

    dict for {name instance} [dict get $spec instances] {
        set primitive [dict get $instance primitive]
        if {$primitive in {ring_ptap ring_nwell} && [dict exists $placed $name] && ![dict exists $kinds $name]} {
            lappend problems "instance $name ([lindex [dict get $placed $name] 0]) is a $primitive in $params, but its cell records no ring"
        }
        if {$primitive in {ring_ptap ring_nwell} || ![dict exists $placed $name]} {
            continue
        }
        set values [dict get $instance values]
        if {[catch {needed $primitive $values} kind]} {
            lappend problems "instance $name: $kind"
            continue
        }
        if {$kind eq ""} {
            continue
        }
        set what [expr {[dict exists $values type] ? "[dict get $values type] $primitive" : $primitive}]
        set box [lrange [dict get $placed $name] 1 end]
        set right {}
        set wrong {}
        foreach ring $rings {
            lassign $ring ring_name child ring_kind area
            if {$ring_kind eq "" || ![inside [lrange $area 0 3] $box]} {
                continue
            }
            if {$ring_kind eq $kind} {
                lappend right $ring_name
            } else {
                lappend wrong "$ring_kind ring $ring_name"
            }
        }
        if {[llength $right]} {
            continue
        }
        lassign $box x1 y1 x2 y2
        set where "([format %g $x1], [format %g $y1]) to ([format %g $x2], [format %g $y2]) um"
        if {[llength $wrong]} {
            lappend problems "$name ($what) at $where is inside [join $wrong { and }], not inside [article $kind] ring"
        } else {
            lappend problems "$name ($what) at $where is not inside [article $kind] ring"
        }
    }
    return $problems
}

proc ring_check::report {name problems} {
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        return 1
    }
    puts "PASS $name"
    return 0
}

# A block's instance file: the one given, else driver/CELL.params
proc ring_check::params_of {cell given} {
    if {$given ne ""} {
        return $given
    }
    set path [file join $::root driver $cell.params]
    if {![file exists $path]} {
        error "no instance file driver/$cell.params (give one with --params), so the devices' rings cannot be checked"
    }
    return $path
}

proc ring_check::run {cells {params ""}} {
    set failed 0
    set present {}
    foreach path $cells {
        set path [file rootname [file normalize $path]]
        if {![file exists $path.mag]} {
            puts "FAIL [file tail $path]: no layout $path.mag"
            incr failed
            continue
        }
        lappend present $path
    }
    if {[llength $present] == 0} {
        return $failed
    }

    if {[catch {kit::magicrc} rcfile]} {
        puts "FAIL every cell: $rcfile"
        return [expr {$failed + [llength $present]}]
    }

    # A cell with subcells gets a Magic session of its own, so that its
    # children never meet another cell's children of the same name.
    set flat {}
    set sessions {}
    foreach path $present {
        set channel [open $path.mag]
        set text [read $channel]
        close $channel
        if {[regexp -line {^use } $text]} {
            lappend sessions [list $path]
        } else {
            lappend flat $path
        }
    }
    if {[llength $flat]} {
        set sessions [linsert $sessions 0 $flat]
    }
    set scratch [file join $::root build ring_check [pid]]
    file delete -force $scratch
    set output ""
    set index 0
    set broken {}
    foreach session $sessions {
        if {[catch {magic $session [file join $scratch [incr index]] $rcfile} message]} {
            foreach path $session {
                puts "FAIL [file tail $path]: $message"
                incr failed
                lappend broken $path
            }
            continue
        }
        append output $message \n
    }
    file delete -force $scratch
    catch {file delete [file dirname $scratch]}

    foreach path $present {
        set cell [file tail $path]
        if {$path in $broken} {
            continue
        }
        if {![regexp -line "^RESULT ([list $cell] .*)\$" $output -> result]} {
            puts "FAIL $cell: Magic gave no result"
            incr failed
            continue
        }
        if {[lindex $result 1] eq "own"} {
            incr failed [report $cell [lindex $result 2]]
            continue
        }

        lassign $result cell mode rings boxes
        foreach ring $rings {
            incr failed [report $cell/[lindex $ring 0] [lindex $ring 4]]
        }
        if {[catch {containment [params_of $cell $params] $rings $boxes} problems]} {
            set problems [list $problems]
        }
        incr failed [report $cell $problems]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set params ""
    if {[lindex $argv 0] eq "--params"} {
        if {[llength $argv] < 2} {
            puts stderr "usage: tclsh prims/ring_check.tcl \[--params FILE\] \[CELL...\]"
            exit 2
        }
        set params [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[lsearch -glob $argv -*] >= 0} {
        puts stderr "usage: tclsh prims/ring_check.tcl \[--params FILE\] \[CELL...\]"
        exit 2
    }
    if {[catch {
        set cells [expr {[llength $argv] ? $argv : [ring_check::default_cells]}]
        set failed [ring_check::run $cells $params]
    } message]} {
        puts "FAIL ring check: $message"
        exit 1
    }
    exit [expr {$failed > 0}]
}
