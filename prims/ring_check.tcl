# Proves that the guard ring of every cell given is one closed loop of tap
# and one of metal 1 around its inner area, with the metal on the tap's net.
#
#   tclsh prims/ring_check.tcl [CELL...]     (default: every ring variant)
#
# A ring cell records its ring in the "ring" property of its .mag: the kind
# (ptap or nwell), the inner area x1 y1 x2 y2 and the ring width, in um. The
# check walks the ring's centre line in Magic and asks at every step whether
# tap and metal 1 are there. A closed centre line covered by each layer is a
# closed loop of that layer. Steps are 0.1 um, less than the least spacing of
# tap (0.27 um) and metal 1 (0.14 um), so any gap wider than a step is found,
# and a narrower one is a spacing error that DRC finds. Magic's extraction of
# the cell must then hold the tap and the metal as one net.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here params.tcl]

namespace eval ring_check {
    variable step 0.1
    variable layers {
        ptap  {tap psd,psc metal metal1,mcon,via1}
        nwell {tap nsd,nsc metal metal1,mcon,via1}
    }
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

# The Magic script: one RESULT line per cell, with the gaps found
proc ring_check::script {cells} {
    variable step
    variable layers
    set scratch [file join $::root build ring_check]
    set body [string map [list @STEP@ $step @LAYERS@ [list $layers] @SCRATCH@ [list $scratch] @CELLS@ [list $cells]] {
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

        foreach path @CELLS@ {
            set cell [file tail $path]
            if {[catch {
                cd [file dirname $path]
                load $cell -silent
                select top cell
                set ring [property ring]
                if {$ring eq ""} {
                    error "no ring recorded in the cell"
                }
                if {[llength $ring] != 6} {
                    error "ring property '$ring' is not kind x1 y1 x2 y2 width"
                }
                lassign $ring kind x1 y1 x2 y2 width
                if {![dict exists @LAYERS@ $kind]} {
                    error "ring of unknown kind '$kind'"
                }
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
                            lassign $span ax ay bx by
                            lappend found "$layer gap on the $side side from ($ax, $ay) to ($bx, $by) um"
                        }
                    }
                }

                # The metal must reach the tap: the extraction holds one net
                # for the whole ring, which for a p-tap ring is the substrate.
                extract path @SCRATCH@
                extract all
                set channel [open [file join @SCRATCH@ $cell.ext]]
                set text [read $channel]
                close $channel
                set nets [lsort -unique [regexp -all -inline -line {^node "[^"]*"} $text]]
                if {$kind eq "ptap"} {
                    regexp -line {^substrate ("[^"]*")} $text -> substrate
                    set nets [lsort -unique [concat $nets [list "node $substrate"]]]
                }
                if {[llength $nets] != 1} {
                    lappend found "tap and metal are [llength $nets] nets, not one: [join $nets {, }]"
                }
                puts "RESULT [list $cell $found]"
            } message]} {
                puts "RESULT [list $cell [list "cannot check: $message"]]"
            }
        }
        exit 0
    }]
    return $body
}

proc ring_check::run {cells} {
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

    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            puts "FAIL every cell: $name is not set"
            return [expr {$failed + [llength $present]}]
        }
    }
    set rcfile [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set folder [file join $::root build ring_check]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder check.tcl]
    set channel [open $script w]
    puts $channel [script $present]
    close $channel
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output]} {
        puts "FAIL every cell: Magic failed: [string range $output end-2000 end]"
        return [expr {$failed + [llength $present]}]
    }

    foreach path $present {
        set cell [file tail $path]
        if {![regexp -line "^RESULT ([list $cell] .*)\$" $output -> result]} {
            puts "FAIL $cell: Magic gave no result"
            incr failed
            continue
        }
        set problems [lindex $result 1]
        if {[llength $problems]} {
            puts "FAIL $cell: [join $problems {; }]"
            incr failed
        } else {
            puts "PASS $cell"
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set cells [expr {[llength $argv] ? $argv : [ring_check::default_cells]}]
        set failed [ring_check::run $cells]
    } message]} {
        puts "FAIL ring check: $message"
        exit 1
    }
    exit [expr {$failed > 0}]
}
