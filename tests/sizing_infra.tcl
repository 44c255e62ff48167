# Tests of the sizing study's corners, run pool and tables, run from the project's root.

source [file join [file dirname [info script]] harness.tcl]
source sizing/corners.tcl
source runner/pool.tcl
source sizing/table.tcl

proc scratch {name} {
    set folder [file join build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a script with environment variables set or unset (an empty value unsets)
proc with_env {settings script} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {uplevel 1 $script} result options]
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

proc divider {ratio} {
    return "divider\nV1 a 0 1\nR1 a b [expr {$ratio - 1}]k\nR2 b 0 1k\n.control\nop\nlet ratio = v(b)\nprint ratio\n.endc\n.end\n"
}

# Corners

case corners_prims_file {
    set corners [corners::read signoff/prims.limits.toml]
    expect {[llength $corners] == 3} "[llength $corners] corners: $corners"
    set expected {
        {name tt process tt vdd 1.8 temp 27 res typical cap typical}
        {name ss_rc_high process ss vdd 1.62 temp 85 res high cap high}
        {name ff_rc_low process ff vdd 1.98 temp -40 res low cap low}
    }
    foreach corner $corners wanted $expected {
        dict for {key value} $wanted {
            expect {[dict get $corner $key] eq $value} "$key of [dict get $wanted name] is [dict get $corner $key]"
        }
        expect {[dict size $corner] == 6} "keys: [dict keys $corner]"
    }
}

case corners_missing_file {
    fails {corners::read tests/cases/sizing_corners_absent.toml} {tests/cases/sizing_corners_absent.toml "not found"}
}

foreach {name file words} {
    no_process      noprocess {:9: slow process}
    unknown_process unknown   {:3: xx}
    res_medium      medium    {:6: res medium}
    garbled_line    garbled   {:4: {vdd 1.8}}
    duplicate_name  twice     {:7: tt twice}
    no_corner       none      {corner}
    half_passives   halfrc    {:1: ss_r_high}
} {
    set path tests/cases/sizing_corners_$file.toml
    case corners_$name [list fails [list corners::read $path] [list $path {*}$words]]
}

set ss_rc_high {
* run at ss, 1.62 V, 85 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KIT/continuous/parameters_fet_ss.spice
.include KIT/continuous/parameters_res_high.spice
.include KIT/continuous/parameters_cap_high.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_fet.spice
.include KIT/continuous/models_bjt.spice
.include KIT/continuous/models_diodes.spice
.include KIT/continuous/models_resistors.spice
.include KIT/continuous/models_capacitors.spice
.include KIT/corners/ss.spice
.include KIT/corners/ss/specialized_cells.spice
.include KIT/rescap/res_high__cap_high.spice
.include KIT/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp 85
.param vdd=1.62
}

case corners_header_ss_rc_high {
    set corner [lindex [corners::read signoff/prims.limits.toml] 1]
    set text [with_env {PDK sky130A} {corners::header $corner 85 1.62}]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set wanted [split [string map [list KIT $kit] [string trim $::ss_rc_high]] \n]
    set lines [split [string trimright $text \n] \n]
    expect {[llength $lines] == [llength $wanted]} "[llength $lines] lines: $text"
    foreach line $lines expected $wanted {
        expect {$line eq $expected} "'$line' where '$expected' was expected"
    }
}

case corners_header_tt {
    set corner [lindex [corners::read signoff/prims.limits.toml] 0]
    set text [with_env {PDK sky130A} {corners::header $corner -40 1.98}]
    set lines [split $text \n]
    expect {[lindex $lines 0] eq "* run at tt, 1.98 V, -40 C"} "title: [lindex $lines 0]"
    foreach name {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice
        corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        expect {[lsearch -glob $lines ".include */combined/$name"] >= 0} "no $name in: $text"
    }
    expect {[lrange $lines end-3 end] eq {{.option seed=1} {.temp -40} {.param vdd=1.98} {}}} "ends: [lrange $lines end-3 end]"
}

case corners_header_no_kit {
    set corner [lindex [corners::read signoff/prims.limits.toml] 0]
    fails {with_env {PDK nokit} {corners::header $corner 27 1.8}} {nokit}
}

case corners_header_no_root {
    set corner [lindex [corners::read signoff/prims.limits.toml] 0]
    fails {with_env {PDK sky130A PDK_ROOT {}} {corners::header $corner 27 1.8}} {PDK_ROOT}
}

# Pool

case pool_dividers {
    set folder [scratch sizing_pool]
    set jobs {}
    foreach ratio {2 3 4} {
        lappend jobs [list half$ratio [file join $folder half$ratio] [divider $ratio]]
    }
    set results [pool::require [pool::run $jobs 2]]
    expect {[lsort [dict keys $results]] eq {half2 half3 half4}} "results: [dict keys $results]"
    set folders {}
    foreach ratio {2 3 4} {
        set result [dict get $results half$ratio]
        expect {[dict get $result status] eq "ok"} "half$ratio: [dict get $result log]"
        set value [dict get [pool::values [dict get $result log]] ratio]
        expect {abs($value - 1.0 / $ratio) < 1e-6} "half$ratio printed $value"
        set run [dict get $result folder]
        lappend folders $run
        foreach name {deck.sp .spiceinit run.log} {
            expect {[file isfile [file join $run $name]]} "no $name in $run"
        }
    }
    expect {[llength [lsort -unique $folders]] == 3} "folders: $folders"
}

case pool_syntax_error {
    set folder [scratch sizing_pool_syntax]
    set jobs [list \
        [list good [file join $folder good] [divider 2]] \
        [list broken [file join $folder broken] "broken\nV1 a 0 1\nR1 a b\nQ9 x y\n.control\nop\n.endc\n.end\n"]]
    set results [pool::run $jobs 2]
    expect {[dict get $results good status] eq "ok"} "good: [dict get $results good log]"
    expect {[dict get $results broken status] eq "failed"} "broken: [dict get $results broken log]"
    fails {pool::require $results} {broken}
    set status [catch {pool::require $results} message]
    expect {[string first good $message] < 0} "names the good run: $message"
}

case pool_error_line {
    set folder [scratch sizing_pool_error]
    set deck "error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"Error: something\"\n.endc\n.end\n"
    set results [pool::run [list [list loud [file join $folder loud] $deck]] 2]
    expect {[dict get $results loud status] eq "failed"} "loud: [dict get $results loud log]"
    fails {pool::require $results} {loud {Error: something}}
}

# Each run counts the runs in progress when it starts; with two workers the
# count must reach two and never pass it
case pool_workers_bound {
    set folder [scratch sizing_pool_bound]
    file mkdir [file join $folder running]
    write [file join $folder count.sh] "touch ../running/\$1\nls ../running | wc -l > seen\nsleep 1\nrm ../running/\$1\n"
    set jobs {}
    foreach name {one two three four} {
        lappend jobs [list $name [file join $folder $name] "wait\nR1 a 0 1k\n.control\nshell sh ../count.sh $name\nop\n.endc\n.end\n"]
    }
    pool::require [pool::run $jobs 2]
    set most 0
    foreach name {one two three four} {
        set channel [open [file join $folder $name seen]]
        set most [expr {max($most, [string trim [read $channel]])}]
        close $channel
    }
    expect {$most == 2} "at most $most runs at once on two workers"
}

case pool_working_folder {
    fails {pool::run [list [list here . [divider 2]]] 2} {here}
}

case pool_holds {
    expect {[pool::holds /project/a /project/a]} "a folder does not hold itself"
    expect {[pool::holds /project/a /project/a/b/c]} "/project/a does not hold /project/a/b/c"
    expect {![pool::holds /project/a/b /project/a]} "/project/a/b holds /project/a"
    expect {![pool::holds /project/a /project/ab]} "/project/a holds /project/ab"
}

case pool_values {
    set values [pool::values "Circuit: x\ngain_db = 1.234560e+01\n  idd = -3.5e-03\nratio=0.5\nv\[0\] = 1.0\nnote = failed\nNo. of Data Rows : 1\n"]
    expect {$values eq {gain_db 1.234560e+01 idd -3.5e-03 ratio 0.5}} "values: $values"
}

# Decks with included control files

# Run a script with pool::deck resolving benches/ under another root
proc with_root {folder script} {
    set saved $pool::root
    set pool::root [file normalize $folder]
    set status [catch {uplevel 1 $script} result options]
    set pool::root $saved
    return -options $options $result
}

case pool_deck_expands_a_bench_include {
    set folder [scratch sizing_pool_deck]
    file mkdir [file join $folder benches control]
    set control ".control\nop\nlet ratio = v(b)\nprint ratio\n.endc\n"
    write [file join $folder benches control divider.sp] "* divider measurement\n$control"
    write [file join $folder deck.sp] "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.include benches/control/divider.sp\n.end\n"
    set deck [with_root $folder {pool::deck [file join $folder deck.sp]}]
    expect {$deck eq "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n* divider measurement\n$control.end\n"} "deck: $deck"

    # the expanded deck runs in a folder where the include would not resolve
    set results [pool::require [pool::run [list [list divider [file join $folder run] $deck]] 1]]
    set ratio [dict get [pool::values [dict get $results divider log]] ratio]
    expect {abs($ratio - 0.5) < 1e-6} "ratio $ratio"
}

case pool_deck_expands_the_driver_benches {
    foreach bench {op ac tran leak enable step noise mc} {
        set deck [pool::deck benches/$bench.sp]
        set control [string trimright [pool::read_file benches/control/$bench.sp] \n]
        expect {[string first $control $deck] > 0} "benches/$bench.sp does not hold its control file"
        expect {![regexp -line {^\.include benches/} $deck]} "benches/$bench.sp keeps an include: $deck"
        expect {[regexp -all -line {^\.control$} $deck] == 1} "benches/$bench.sp has not one control block"
    }
}

case pool_deck_nested_include {
    set folder [scratch sizing_pool_nested]
    file mkdir [file join $folder benches]
    write [file join $folder benches outer.sp] "* outer\n.inc \"benches/inner.sp\"\n"
    write [file join $folder benches inner.sp] "* inner\n"
    write [file join $folder deck.sp] "nested\n.include benches/outer.sp\n.end\n"
    set deck [with_root $folder {pool::deck [file join $folder deck.sp]}]
    expect {$deck eq "nested\n* outer\n* inner\n.end\n"} "deck: $deck"
}

case pool_deck_missing_include {
    set folder [scratch sizing_pool_missing]
    set path [file join $folder deck.sp]
    write $path "missing\nV1 a 0 1\n.include benches/control/absent.sp\n.end\n"
    fails {with_root $folder {pool::deck $path}} [list $path benches/control/absent.sp "does not exist"]
}

case pool_deck_include_loop {
    set folder [scratch sizing_pool_loop]
    file mkdir [file join $folder benches]
    write [file join $folder benches self.sp] "* self\n.include benches/self.sp\n"
    write [file join $folder deck.sp] "loop\n.include benches/self.sp\n.end\n"
    fails {with_root $folder {pool::deck [file join $folder deck.sp]}} {benches/self.sp loop}
}

case pool_deck_keeps_other_includes {
    set folder [scratch sizing_pool_other]
    file mkdir [file join $folder benches]
    write [file join $folder benches models.sp] "* would be read in\n"
    set text [join {
        "other"
        ".include cells.spice"
        ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
        ".include ../benches/models.sp"
        ".include mybenches/models.sp"
        "* .include benches/models.sp"
        ".end"
    } \n]\n
    write [file join $folder deck.sp] $text
    set deck [with_root $folder {pool::deck [file join $folder deck.sp]}]
    expect {$deck eq $text} "deck: $deck"
}

case pool_deck_missing_deck {
    fails {pool::deck [file join build tests sizing_pool_absent.sp]} {sizing_pool_absent.sp {no file}}
}

# Binning of multi-finger fets

case binning_pool {
    set folder [file join [scratch sizing_binning_pool] binning]
    set results [pool::require [pool::run [list [list binning $folder [binning_deck]]] 1]]
    set found [finger_binning [dict get $results binning log]]
    puts "      both in [dict get $found bin], ratio [format %.3f [dict get $found ratio]]"
}

# bench_on places the header after the deck's own control block, which ngspice
# accepts. The fets are the kit's own, so there is no stand-in.
case binning_bench_on {
    set found [finger_binning [bench_on tests/cases/binning.sp "" [binning_header]]]
    puts "      both in [dict get $found bin], ratio [format %.3f [dict get $found ratio]]"
}

# The broken pool is loaded into an interpreter of its own, so this script's
# pool is left as it is.
case binning_without_hsa {
    set broken [broken_copy tests/cases/pool_without_hsa.patch]
    set folder [file join [scratch sizing_binning_without_hsa] binning]
    set child [interp create]
    set status [catch {
        $child eval [list source [file join $broken runner pool.tcl]]
        $child eval [list pool::run [list [list binning $folder [binning_deck]]] 1]
    } results]
    interp delete $child
    expect {!$status} "broken pool: $results"
    pool::require $results

    set channel [open [file join $folder .spiceinit]]
    set settings [read $channel]
    close $channel
    expect {[string first ngbehavior $settings] < 0} "the broken pool still sets: $settings"
    fails {finger_binning [dict get $results binning log]} {xwide nshort_model.8 xone nshort_model.32}
    catch {finger_binning [dict get $results binning log]} message
    puts "      $message"
}

# A log in the form that ngspice prints, with the bins and the ratio given
proc binning_log {wide_bin one_bin ratio} {
    set id_wide [format %e [expr {$ratio * 20 * 5e-5}]]
    return [join [list \
        "No. of Data Rows : 1" \
        " BSIM4v5: Berkeley Short Channel IGFET Model-4" \
        "     device m.xwide.msky130_fd_pr" \
        "      model xwide:$wide_bin" \
        "      model             ?????????" \
        "" \
        " BSIM4v5: Berkeley Short Channel IGFET Model-4" \
        "     device m.xone.msky130_fd_pr_" \
        "      model  xone:$one_bin" \
        "      model             ?????????" \
        "" \
        "id_wide = $id_wide" \
        "id_one = 5.000000e-05" \
        "Note: Simulation executed from .control section "] \n]\n
}

case binning_check_ratio {
    foreach ratio {0.899 1.101} words {{0.8990 outside} {1.1010 outside}} {
        fails {finger_binning [binning_log nshort_model.32 nshort_model.32 $ratio]} $words
    }
    foreach ratio {0.901 1.099} {
        set found [finger_binning [binning_log nshort_model.32 nshort_model.32 $ratio]]
        expect {abs([dict get $found ratio] - $ratio) < 1e-6} "ratio [dict get $found ratio] for $ratio"
        expect {[dict get $found bin] eq "nshort_model.32"} "bin [dict get $found bin]"
    }
}

case binning_check_bins {
    foreach {wide one} {nshort_model.8 nshort_model.32 nshort_model.32 nshort_model.8} {
        fails {finger_binning [binning_log $wide $one 1.0]} [list "xwide is in bin $wide" "xone is in $one"]
    }
}

case binning_check_missing {
    set log [binning_log nshort_model.32 nshort_model.32 1.0]
    foreach {pattern words} {
        {model  xone:}  {{no model line for xone}}
        {model xwide:}  {{no model line for xwide}}
        {id_wide =}     {{no id_wide line}}
        {id_one =}      {{no id_one line}}
    } {
        set lines [lsearch -all -inline -not -glob [split $log \n] "*$pattern*"]
        fails {finger_binning [join $lines \n]} $words
    }
}

case binning_check_garbled {
    set log [binning_log nshort_model.32 nshort_model.32 1.0]
    foreach {from to words} {
        {xwide:nshort_model.32}     {xwide:}                    {{garbled model for xwide: ''}}
        {xone:nshort_model.32}      {xone:nshort_model.3?}      {{garbled model for xone: 'nshort_model.3?'}}
        {id_one = 5.000000e-05}     {id_one = 5.0000O0e-05}     {{id_one is '5.0000O0e-05', not a number}}
        {id_one = 5.000000e-05}     {id_one = nan}              {{id_one is 'nan', not a number}}
        {id_one = 5.000000e-05}     {id_one = 5.000000e-05 A}   {{id_one is '5.000000e-05 A', not a number}}
        {id_one = 5.000000e-05}     {id_one = }                 {{id_one is '', not a number}}
        {id_one = 5.000000e-05}     {id_one = 0}                {{id_one is 0, not a positive current}}
        {id_wide = 1.000000e-03}    {id_wide = 1e400}           {{id_wide is 1e400, not a positive current}}
    } {
        set broken [string map [list $from $to] $log]
        expect {$broken ne $log} "no '$from' in the made-up log"
        fails {finger_binning $broken} $words
    }
    fails {finger_binning "$log$log"} {{model line for xwide printed 2 times}}
}

# Broken copies

proc patch_file {name text} {
    set path [file join [scratch broken_copy_$name] $name.patch]
    write $path $text
    return $path
}

proc hsa_patch {} {
    set channel [open tests/cases/pool_without_hsa.patch]
    set text [read $channel]
    close $channel
    return $text
}

case broken_copy_applies_the_patch {
    set folder [broken_copy tests/cases/pool_without_hsa.patch]
    set channel [open [file join $folder runner pool.tcl]]
    set text [read $channel]
    close $channel
    expect {[string first ngbehavior $text] < 0} "the copy still sets the hsa mode"
}

case broken_copy_refuses_a_patch_applied_already {
    set reversed [string map {"@@ -28,7 +28,6 @@" "@@ -28,6 +28,7 @@" "-        \"set ngbehavior" "+        \"set ngbehavior"} [hsa_patch]]
    expect {$reversed ne [hsa_patch]} "the hunk of tests/cases/pool_without_hsa.patch has changed"
    fails {broken_copy [patch_file reversed $reversed]} {"does not apply"}
}

case broken_copy_refuses_a_patch_without_its_warning {
    fails {broken_copy [patch_file unmarked [regsub {^Deliberate test bug} [hsa_patch] {A change}]]} {"deliberate test bug"}
}

case broken_copy_refuses_a_file_not_in_the_project {
    fails {broken_copy [patch_file elsewhere [string map {runner/pool.tcl runner/absent.tcl} [hsa_patch]]]} {"runner/absent.tcl"}
}

case broken_copy_refuses_a_missing_patch {
    fails {broken_copy tests/cases/absent.patch} {"no patch tests/cases/absent.patch"}
}

# Tables

case table_round_trip {
    set path [file join [scratch sizing_table] round.csv]
    set rows {
        {corner tt width 1.5 gain_db 12.3}
        {corner {ss, hot} width 2 gain_db -1e-3}
        {corner {say "x"} width 0.42 gain_db 7}
    }
    table::write $path {corner width gain_db} $rows
    lassign [table::read $path {corner gain_db}] columns read
    expect {$columns eq {corner width gain_db}} "columns: $columns"
    expect {$read eq [lmap row $rows {list {*}$row}]} "rows: $read"
    expect {[table::number $path 3 gain_db [dict get [lindex $read 1] gain_db]] == -0.001} "number of -1e-3"
}

case table_write_missing_column {
    set path [file join [scratch sizing_table_write] short.csv]
    fails {table::write $path {corner width} {{corner tt width 1} {corner ss}}} [list $path width]
}

foreach {name text words} {
    empty_file       ""                         {empty}
    field_count      "a,b\n1,2\n3\n"            {:3: 1 2}
    duplicate_column "a,b,a\n1,2,3\n"           {:1: a}
    empty_field      "a,b\n1,2\n3,\n"           {:3: b}
} {
    case table_$name [list apply {{name text words} {
        set path [file join [scratch sizing_table_$name] $name.csv]
        write $path $text
        fails {table::read $path} [list $path {*}$words]
    }} $name $text $words]
}

case table_missing_file {
    fails {table::read build/tests/sizing_table_absent.csv} {build/tests/sizing_table_absent.csv "not found"}
}

case table_required_column {
    set path [file join [scratch sizing_table_required] required.csv]
    write $path "corner,width\ntt,1\n"
    fails {table::read $path {corner gain_db}} [list $path :1: gain_db]
}

case table_not_a_number {
    foreach value {abc nan inf -Inf 1e400 0x10 ""} {
        fails {table::number sweep.csv 4 gain_db $value} [list sweep.csv :4: gain_db]
    }
    expect {[table::number sweep.csv 4 gain_db 12] == 12.0} "12 is a number"
}

run_cases
