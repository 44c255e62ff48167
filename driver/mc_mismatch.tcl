# The Monte Carlo samples again with mismatch alone, for comparison with the
# process draw
#
#   tclsh driver/mc_mismatch.tcl RUNS OUT
#
# RUNS is the spec/mc folder of `signoff sim signoff/txdriver.toml mc`. Each
# sample's own header leaves the kit's parameter files as they are, so only its
# mismatch is drawn. OUT gets a folder per sample with a command.log, as
# driver/mc_report.tcl reads them.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root runner pool.tcl]

proc main {runs out} {
    set deck [pool::deck [file join $::root benches mc.sp]]
    set split [string first \n $deck]
    set title [string range $deck 0 $split]
    set body [string range $deck $split end]

    set jobs {}
    foreach sample [lsort [glob -nocomplain -type d -directory $runs *_sample_*]] {
        set name [file tail $sample]
        set header [pool::read_file [file join $sample header.spice]]
        set cells [file normalize [file join $sample cells.spice]]
        lappend jobs [list $name [file join $out runs $name] "$title$header.include $cells\n$body"]
    }
    if {![llength $jobs]} {
        error "$runs holds no sample"
    }

    dict for {name result} [pool::require [pool::run $jobs]] {
        set values [pool::values [dict get $result log]]
        set lines {}
        foreach figure {gain_db idd_ma} {
            if {![dict exists $values $figure]} {
                error "$name printed no $figure"
            }
            lappend lines "$figure = [dict get $values $figure]"
        }
        file mkdir [file join $out mc $name]
        pool::write [file join $out mc $name command.log] [join $lines \n]\n
    }
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh driver/mc_mismatch.tcl RUNS OUT"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "FAIL mc_mismatch: $message"
    exit 1
}
