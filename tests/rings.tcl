# Tests of the ring check on every ring variant and on broken copies, run by
# `make test`

source [file join [file dirname [info script]] harness.tcl]
source prims/params.tcl

set folder [file join $root build tests rings]
file delete -force $folder
file mkdir $folder

proc ring_check {args} {
    return [command tclsh prims/ring_check.tcl {*}$args]
}

# A copy of a built cell under a new name, edited by the Magic commands given
proc broken {name source commands} {
    set target [file join $::folder $name]
    file copy -force build/prims/$source.mag $target.mag
    set script [file join $::folder $name.tcl]
    set channel [open $script w]
    puts $channel "cd [list $::folder]\nload $name -silent\n$commands\nsave $name\nexit 0"
    close $channel
    set rcfile [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& $target.log
    return $target
}

# The check must fail naming the cell and every one of the words
proc caught {path words} {
    lassign [ring_check $path] code output
    set cell [file tail $path]
    expect {$code != 0} "the check passed $cell: $output"
    foreach word [list "FAIL $cell" {*}$words] {
        expect {[string first $word $output] >= 0} "no '$word' in: $output"
    }
}

case every_ring_variant_passes {
    lassign [ring_check] code output
    expect {$code == 0} "ring check failed: $output"
    set wanted 0
    foreach file [glob params/ring_*.tcl] {
        incr wanted [dict size [dict get [params::read $file] variants]]
    }
    set count [llength [regexp -all -inline -line {^PASS ring_} $output]]
    expect {$count == $wanted} "$count of $wanted ring variants passed: $output"
}

# ring_ptap_default: inner area 20 x 10 um at the origin, ring 0.5 um wide
case side_missing {
    set path [broken ptap_side ring_ptap_default "box 20um -0.5um 20.5um 10.5um\nerase *"]
    caught $path {"tap gap on the right side" "metal gap on the right side"}
}

case nwell_side_missing {
    set path [broken nwell_side ring_nwell_default "box -0.5um 10um 20.5um 10.5um\nerase *"]
    caught $path {"tap gap on the top side" "metal gap on the top side"}
}

case corner_not_joined {
    set path [broken ptap_corner ring_ptap_default "box -0.5um -0.5um 0um 0um\nerase *"]
    caught $path {"tap gap on the bottom side from (-0.25, -0.25)" "tap gap on the left side from (-0.25, -0.25)"}
}

case metal_gap_only {
    set path [broken ptap_metal ring_ptap_default "box 8um 10um 9um 10.5um\nerase metal1\nerase mcon"]
    caught $path {"metal gap on the top side"}
    lassign [ring_check $path] code output
    expect {[string first "tap gap" $output] < 0} "a tap gap reported where only metal was cut: $output"
}

case metal_not_on_the_tap {
    set commands "box -0.5um -0.5um 20.5um 10.5um\nerase mcon\nerase viali"
    foreach side {{-0.5 -0.5 20.5 0} {-0.5 10 20.5 10.5} {-0.5 0 0 10} {20 0 20.5 10}} {
        lassign $side x1 y1 x2 y2
        append commands "\nbox ${x1}um ${y1}um ${x2}um ${y2}um\npaint metal1"
    }
    foreach {name source} {ptap_open ring_ptap_default nwell_open ring_nwell_default} {
        caught [broken $name $source $commands] {"tap and metal are 2 nets"}
    }
}

case declared_ring_not_drawn {
    set path [broken switch_ring pd_switch_default "property ring {ptap 0 0 3 2 0.5}"]
    caught $path {"tap gap on the top side" "metal gap on the left side"}
}

case no_ring_recorded {
    set path [broken switch_plain pd_switch_default ""]
    caught $path {"no ring recorded"}
}

case garbled_ring_record {
    set path [broken ptap_record ring_ptap_default "property ring {ptap 0 0 20}"]
    caught $path {"is not kind x1 y1 x2 y2 width"}
}

case missing_layout {
    caught [file join $::folder absent] {"no layout"}
}

case garbled_layout {
    set path [file join $::folder garbled]
    set channel [open $path.mag w]
    puts $channel "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 x\nnot a layout"
    close $channel
    caught $path {}
}

run_cases
