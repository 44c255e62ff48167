# Tests of the sizing study's corners, run pool and tables, run from the project's root.

source [file join [file dirname [info script]] harness.tcl]
source sizing/corners.tcl
source sizing/pool.tcl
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

case pool_values {
    set values [pool::values "Circuit: x\ngain_db = 1.234560e+01\n  idd = -3.5e-03\nratio=0.5\nv\[0\] = 1.0\nnote = failed\nNo. of Data Rows : 1\n"]
    expect {$values eq {gain_db 1.234560e+01 idd -3.5e-03 ratio 0.5}} "values: $values"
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
