# Tests of the check that holds the CACE datasheet to the locked limits

source [file join [file dirname [info script]] harness.tcl]
source cace/datasheet.tcl

set misses {}

set datasheet cace/txdriver.yaml
set limits signoff/txdriver.limits.toml
set folder build/tests/datasheet
file delete -force $folder
file mkdir $folder

proc text_of {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc occurrences {text part} {
    set count 0
    set at [string first $part $text]
    while {$at >= 0} {
        incr count
        set at [string first $part $text [expr {$at + 1}]]
    }
    return $count
}

proc replaced {text from to where} {
    set count [occurrences $text $from]
    expect {$count == 1} "'$from' occurs $count times in $where"
    set at [string first $from $text]
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# A copy of FILE named NAME in the test folder, with each FROM replaced by
# its TO. Every FROM must occur exactly once, so that the edit lands where
# the case means it to.
proc copy_of {file name edits} {
    set text [text_of $file]
    foreach {from to} $edits {
        set text [replaced $text $from $to $file]
    }
    set path [file join $::folder $name]
    write $path $text
    return $path
}

# The text of one parameter of the datasheet, up to the next key at its level
proc parameter_text {name} {
    set text [text_of $::datasheet]
    set from [string first "\n  $name:\n" $text]
    expect {$from >= 0} "no parameter $name in $::datasheet"
    incr from
    if {[regexp -indices -start [expr {$from + 1}] -line {^  \S} $text next]} {
        return [string range $text $from [expr {[lindex $next 0] - 1}]]
    }
    return [string range $text $from end]
}

# A copy of the datasheet with edits made inside one parameter's text: EDITS
# holds the parameter and pairs of FROM and TO, each FROM found there once
proc datasheet_with {name parameter edits} {
    set block [parameter_text $parameter]
    set changed $block
    foreach {from to} $edits {
        set changed [replaced $changed $from $to "parameter $parameter"]
    }
    return [copy_of $::datasheet $name [list $block $changed]]
}

proc checked {datasheet_file {limits_file signoff/txdriver.limits.toml}} {
    return [command tclsh cace/datasheet.tcl $datasheet_file $limits_file]
}

# The check must exit 1 with exactly COUNT lines, one of which is for ROW and
# KIND and holds every one of the words
proc differs {result count row kind words} {
    lassign $result code output
    expect {$code == 1} "exit code $code, not 1: $output"
    set lines [split [string trim $output \n] \n]
    expect {[llength $lines] == $count} "[llength $lines] lines, not $count: $output"
    foreach line $lines {
        if {![string match "$row: $kind: *" $line]} {
            continue
        }
        set held 1
        foreach word $words {
            if {[string first $word $line] < 0} {
                set held 0
            }
        }
        if {$held} {
            return
        }
    }
    error "no '$row: $kind:' line holding [join $words {, }]: $output"
}

# The check must exit 2 with a message holding every one of the words
proc unreadable {result words} {
    lassign $result code output
    expect {$code == 2} "exit code $code, not 2: $output"
    foreach word $words {
        expect {[string first $word $output] >= 0} "message does not name '$word': $output"
    }
}

# The next double above (1) or below (-1) a positive VALUE, as Tcl prints it
proc next_double {value direction} {
    binary scan [binary format Q $value] W bits
    binary scan [binary format W [expr {$bits + $direction}]] Q next
    set text [expr {$next}]
    expect {double($text) == $next && double($text) != $value} "$text does not stand for the next double after $value"
    return $text
}

# Committed files

case committed_files_agree {
    lassign [checked $::datasheet] code output
    expect {$code == 0} "exit code $code: $output"
    expect {[string trim $output] eq "11 rows of signoff/txdriver.limits.toml agree with cace/txdriver.yaml"} "output: $output"
}

case sourced_check_finds_nothing {
    set found [datasheet::differences $::datasheet $::limits]
    expect {$found eq ""} "differences: $found"
}

case same_bound_written_otherwise {
    set path [datasheet_with gain_seven_point_zero.yaml gain {"value: 7\n" "value: 7.0\n"}]
    lassign [checked $path] code output
    expect {$code == 0} "exit code $code: $output"
}

# Bounds

foreach {name row value direction} {
    gain_bound_up          gain        7 1
    gain_bound_down        gain        7 -1
    off_current_bound_up   off_current 2 1
    off_current_bound_down off_current 2 -1
} {
    case $name [string map [list @ROW@ $row @VALUE@ $value @DIRECTION@ $direction @NAME@ $name] {
        set moved [next_double @VALUE@ @DIRECTION@]
        set path [datasheet_with @NAME@.yaml @ROW@ [list "value: @VALUE@\n" "value: $moved\n"]]
        differs [checked $path] 1 @ROW@ bound [list $moved "= @VALUE@"]
    }]
}

# PyYAML, which CACE reads with, takes 7e0 and '7' for strings
foreach {name written} {exponent_without_point 7e0 quoted '7'} {
    case gain_bound_$name [string map [list @NAME@ $name @WRITTEN@ $written] {
        set path [datasheet_with gain_bound_@NAME@.yaml gain {"value: 7\n" "value: @WRITTEN@\n"}]
        differs [checked $path] 1 gain bound [list minimum {not a number} @WRITTEN@]
    }]
}

case gain_typical_given {
    set path [datasheet_with gain_typical.yaml gain {"typical:\n          value: any" "typical:\n          value: 9"}]
    differs [checked $path] 1 gain bound {typical 9}
}

case gain_given_maximum {
    set path [datasheet_with gain_maximum.yaml gain {"typical:\n          value: any\n" "typical:\n          value: any\n        maximum:\n          value: 30\n"}]
    differs [checked $path] 1 gain bound {maximum 30 {no max}}
}

case gain_bound_not_failing {
    set path [datasheet_with gain_fail_false.yaml gain {"value: 7\n" "value: 7\n          fail: false\n"}]
    differs [checked $path] 1 gain bound {minimum {fail: false}}
}

case stretch_row_given_bound {
    set path [datasheet_with s11_bound.yaml s11 {"maximum:\n          value: any" "maximum:\n          value: -10"}]
    differs [checked $path] 1 s11 bound {stretch maximum -10}
}

# Corners, temperatures and supplies

case gain_corner_missing {
    set path [datasheet_with gain_corner_missing.yaml gain {"enumerate: [tt, ss, ff, sf, fs, ss_rc_high, ff_rc_low]" "enumerate: [tt, ss, ff, sf, fs, ff_rc_low]"}]
    differs [checked $path] 1 gain corners {ss_rc_high missing}
}

# The datasheet of an older plan, with the five corners of typical passives
case gain_five_corners {
    set path [datasheet_with gain_five_corners.yaml gain {"enumerate: [tt, ss, ff, sf, fs, ss_rc_high, ff_rc_low]" "enumerate: [tt, ss, ff, sf, fs]"}]
    differs [checked $path] 2 gain corners {ss_rc_high missing}
    differs [checked $path] 2 gain corners {ff_rc_low missing}
}

case supply_current_corner_added {
    set path [datasheet_with supply_current_corner_added.yaml supply_current {"enumerate: [tt]" "enumerate: [tt, ss]"}]
    differs [checked $path] 1 supply_current corners {ss extra}
}

case corner_listed_twice {
    set path [datasheet_with gain_corner_twice.yaml gain {"ff_rc_low]" "ff_rc_low, tt]"}]
    differs [checked $path] 1 gain corners {tt twice}
}

case swing_temperature_missing {
    set path [datasheet_with swing_temperature_missing.yaml swing_1db {"enumerate: [-40, 27, 85]" "enumerate: [-40, 85]"}]
    differs [checked $path] 1 swing_1db temperatures {27 missing}
}

case enable_temperature_added {
    set path [datasheet_with enable_temperature_added.yaml enable_settle {"enumerate: [-40]" "enumerate: [-40, 27]"}]
    differs [checked $path] 1 enable_settle temperatures {27 extra}
}

case temperature_not_a_number {
    set path [datasheet_with gain_temperature_word.yaml gain {"enumerate: [-40, 27, 85]" "enumerate: [-40, warm, 85]"}]
    differs [checked $path] 1 gain temperatures {warm {not a number}}
}

case off_current_supply_missing {
    set path [datasheet_with off_current_supply_missing.yaml off_current {"enumerate: [1.62, 1.8, 1.98]" "enumerate: [1.62, 1.98]"}]
    differs [checked $path] 1 off_current supplies {1.8 missing}
}

case supply_written_as_string {
    set path [datasheet_with off_current_supply_string.yaml off_current {"enumerate: [1.62, 1.8, 1.98]" "enumerate: [1.62, '1.8', 1.98]"}]
    differs [checked $path] 1 off_current supplies {1.8 {not a number}}
}

# Unit, rows and figure

case supply_current_unit {
    set path [datasheet_with supply_current_unit.yaml supply_current {"unit: mA" "unit: uA"}]
    differs [checked $path] 1 supply_current unit {uA mA}
}

case s11_missing {
    set path [copy_of $::datasheet s11_missing.yaml [list [parameter_text s11] ""]]
    differs [checked $path] 1 s11 row {missing}
}

case extra_parameter {
    set extra "  peak_gain:\n    spec:\n      peak_db:\n        unit: dB\n        minimum:\n          value: any\n    tool:\n      ngspice:\n        template: ac.sch\n        variables: \[peak_db\]\n\n"
    set area [parameter_text area]
    set path [copy_of $::datasheet extra_parameter.yaml [list $area $extra$area]]
    differs [checked $path] 1 peak_gain row {{no such row}}
}

case gain_figure_renamed {
    set path [datasheet_with gain_figure_renamed.yaml gain {"gain_db:" "gain_lo_db:" "\[gain_db," "\[gain_lo_db,"}]
    differs [checked $path] 2 gain figure {gain_lo_db ac.gain_db}
}

case gain_template_changed {
    set path [datasheet_with gain_template.yaml gain {"template: ac.sch" "template: tran.sch"}]
    differs [checked $path] 1 gain figure {tran.sch ac.sch}
}

case area_tool_changed {
    set path [datasheet_with area_tool.yaml area {"tool: magic_area" "tool: klayout_area"}]
    differs [checked $path] 1 area figure {magic_area}
}

case area_cell_renamed {
    set path [copy_of $::datasheet area_cell.yaml {"\nname: txdriver\n" "\nname: txdriver_b\n"}]
    differs [checked $path] 1 area figure {txdriver_b txdriver.area_um2}
}

case area_result_renamed {
    set path [datasheet_with area_result.yaml area {"      area:\n" "      size:\n"}]
    differs [checked $path] 1 area figure {size area}
}

# Samples and statistic

foreach count {39 41} {
    case gain_mc_samples_$count [string map [list @COUNT@ $count] {
        set path [datasheet_with gain_mc_samples_@COUNT@.yaml gain_mc {"maximum: 40" "maximum: @COUNT@"}]
        differs [checked $path] 1 gain_mc samples {@COUNT@ {samples = 40}}
    }]
}

case supply_current_given_iterations {
    set path [datasheet_with supply_current_iterations.yaml supply_current {"enumerate: [1.8]\n" "enumerate: [1.8]\n      iterations:\n        minimum: 1\n        maximum: 40\n        step: linear\n        stepsize: 1\n"}]
    differs [checked $path] 1 supply_current samples {iterations {no samples}}
}

case gain_mc_not_collated {
    set path [datasheet_with gain_mc_collate.yaml gain_mc {"        collate: iterations\n" ""}]
    differs [checked $path] 1 gain_mc samples {collate}
}

case gain_mc_no_script {
    set path [datasheet_with gain_mc_script.yaml gain_mc {"        script: three_sigma.py\n" ""}]
    differs [checked $path] 1 gain_mc statistic {three_sigma.py}
}

# Shape

case gain_two_results {
    set path [datasheet_with gain_two_results.yaml gain {"      gain_db:\n" "      gain_peak_db:\n        unit: dB\n      gain_db:\n"}]
    differs [checked $path] 1 gain spec {2 results}
}

case gain_no_spec {
    set path [datasheet_with gain_no_spec.yaml gain {"    spec:\n" "    specs:\n"}]
    differs [checked $path] 1 gain spec {{no spec}}
}

case condition_without_counterpart {
    set path [datasheet_with gain_cload.yaml gain {"    conditions:\n" "    conditions:\n      cload:\n        enumerate: [0.25]\n"}]
    differs [checked $path] 1 gain conditions {cload counterpart}
}

# tcllib's yaml keeps the last of two equal keys, as PyYAML does
case parameter_given_twice {
    set gain [parameter_text gain]
    set older [string map {", ss_rc_high, ff_rc_low]" "]"} $gain]
    expect {$older ne $gain} "no corners to cut from gain"
    set path [copy_of $::datasheet gain_twice.yaml [list $gain "$gain$older"]]
    differs [checked $path] 2 gain corners {ff_rc_low missing}
}

case no_parameters {
    set path [copy_of $::datasheet no_parameters.yaml {"\nparameters:\n" "\nparameter:\n"}]
    differs [checked $path] 12 datasheet shape {parameters}
    differs [checked $path] 12 gain row {missing}
}

# tcllib's yaml reads a key indented one space too far as a child of the key
# above it, where PyYAML stops, so the shape checks must catch it.
case indent_accepted_by_tcllib {
    set path [datasheet_with gain_indent.yaml gain {"      temperature:" "       temperature:"}]
    differs [checked $path] 2 gain temperatures {{no temperature condition}}
    differs [checked $path] 2 gain corners {temperature {not handled}}
}

case missing_colon_accepted_by_tcllib {
    set path [datasheet_with gain_colon.yaml gain {"enumerate: [-40, 27, 85]" "enumerate [-40, 27, 85]"}]
    differs [checked $path] 1 gain temperatures {{not a mapping}}
}

# An unclosed flow mapping swallows the rest of the file in tcllib's yaml
case unclosed_mapping_accepted_by_tcllib {
    set path [datasheet_with gain_unclosed_mapping.yaml gain {"enumerate: [-40, 27, 85]" "enumerate: \{low: -40"}]
    lassign [checked $path] code output
    expect {$code == 1} "exit code $code, not 1: $output"
    expect {[regexp -line {^gain: temperatures: } $output]} "no gain temperatures line: $output"
    expect {[regexp -line {^supply_current: row: missing} $output]} "no missing supply_current row: $output"
}

case empty_datasheet {
    set path [file join $::folder empty.yaml]
    write $path ""
    differs [checked $path] 12 datasheet shape {mapping}
}

case garbled_datasheet {
    unreadable [checked tests/cases/datasheet_garbled.yaml] {tests/cases/datasheet_garbled.yaml {not readable as YAML}}
}

case missing_datasheet {
    unreadable [checked tests/cases/datasheet_absent.yaml] {tests/cases/datasheet_absent.yaml {not found}}
}

case wrong_arguments {
    unreadable [command tclsh cace/datasheet.tcl $::datasheet] {usage}
}

# Edited limits

case limits_row_added {
    set row "\[\[spec\]\]\nname = \"peak_gain\"\nfigure = \"ac.peak_db\"\nmin = 7.5\nunit = \"dB\"\n\n# Stretch rows: printed, binding nothing."
    set path [copy_of $::limits limits_row_added.toml [list "# Stretch rows: printed, binding nothing." $row]]
    differs [checked $::datasheet $path] 1 peak_gain row {{missing from the datasheet}}
}

case limits_corner_added {
    set corner "\[\[corner\]\]\nname = \"sf_rc_high\"\nprocess = \"sf\"\nvdd = 1.8\ntemp = 27\nres = \"high\"\ncap = \"high\"\n\n# Binding rows."
    set path [copy_of $::limits limits_corner_added.toml [list "# Binding rows." $corner]]
    foreach row {gain s11 bandwidth} {
        differs [checked $::datasheet $path] 3 $row corners {sf_rc_high missing}
    }
}

case limits_bound_moved {
    set path [copy_of $::limits limits_bound_moved.toml {"figure = \"ac.gain_db\"\nmin = 7\n" "figure = \"ac.gain_db\"\nmin = 7.5\n"}]
    differs [checked $::datasheet $path] 1 gain bound {7.5}
}

case limits_statistic_unknown {
    set path [copy_of $::limits limits_statistic.toml {"statistic = \"3sigma\"" "statistic = \"sigma\""}]
    differs [checked $::datasheet $path] 1 gain_mc statistic {sigma {not handled}}
}

case limits_at_key_unknown {
    set path [copy_of $::limits limits_at_key.toml {"at = {vdd = 1.62, temp = -40}" "at = {vdd = 1.62, temp = -40, cload = \"0.25p\"}"}]
    differs [checked $::datasheet $path] 1 enable_settle row {at.cload {not handled}}
}

case limits_key_unknown {
    set path [copy_of $::limits limits_key.toml {"name = \"gain\"\n" "name = \"gain\"\ncell = \"txdriver\"\n"}]
    differs [checked $::datasheet $path] 1 gain row {cell {not handled}}
}

case limits_garbled {
    set path [copy_of $::limits limits_garbled.toml {"min = 0.8\n" "min = 0.8 V\n"}]
    unreadable [checked $::datasheet $path] [list $path:78: min]
}

case limits_missing {
    unreadable [checked $::datasheet tests/cases/datasheet_absent.toml] {tests/cases/datasheet_absent.toml {not found}}
}

# The reader of the limits

case reader_committed_limits {
    set rows [limits::specs $::limits]
    expect {[llength $rows] == 11} "[llength $rows] rows"
    set first [lindex $rows 0]
    expect {[dict get $first line] == 58} "gain at line [dict get $first line]"
    set keys [dict get $first keys]
    expect {[dict get $keys at] eq {table {temp {array {{number -40} {number 27} {number 85}}} vdd {array {{number 1.62} {number 1.8} {number 1.98}}}}}} "gain at: [dict get $keys at]"
    expect {[dict get $keys min] eq {number 7}} "gain min: [dict get $keys min]"
    set swing [dict get [lindex $rows 2] keys]
    expect {[limits::plain [dict get $swing at]] eq {vdd 1.62 temp {-40 27 85}}} "swing at: [dict get $swing at]"
    expect {[dict get $swing corners] eq {array {{string ss} {string ss_rc_high}}}} "swing corners: [dict get $swing corners]"
    set s11 [dict get [lindex $rows 6] keys]
    expect {[dict get $s11 stretch] eq {boolean true}} "s11 stretch: [dict get $s11 stretch]"
}

case reader_values {
    set path [file join $::folder values.toml]
    write $path [join {
        {kind = "analog"  # a comment}
        {[[spec]]}
        {name = "a\tb\u00e9\"c"}
        {figure = 'ac.lit\n'}
        {min = -1_000.5e-3}
        {max = +7}
        {stretch = false}
        {corners = ["tt", 'ss', ]}
        {empty = []}
        {at = {temp = [-40, 27, 85], vdd = 1.62, cload = "1p"}}
        {none = {}}
        {[[corner]]}
        {name = "tt"}
    } \n]\n
    set tables [limits::read $path]
    expect {[llength $tables] == 3} "[llength $tables] tables"
    expect {[dict get [lindex $tables 0] keys] eq {kind {string analog}}} "top keys: [dict get [lindex $tables 0] keys]"
    set keys [dict get [lindex $tables 1] keys]
    set wanted [dict create \
        name [list string "a\tb\u00e9\"c"] \
        figure [list string {ac.lit\n}] \
        min {number -1000.5e-3} \
        max {number 7} \
        stretch {boolean false} \
        corners {array {{string tt} {string ss}}} \
        empty {array {}} \
        at {table {temp {array {{number -40} {number 27} {number 85}}} vdd {number 1.62} cload {string 1p}}} \
        none {table {}}]
    expect {[dict keys $keys] eq [dict keys $wanted]} "keys [dict keys $keys]"
    dict for {key value} $wanted {
        expect {[dict get $keys $key] eq $value} "$key is [dict get $keys $key], not $value"
    }
    expect {[dict get [lindex $tables 2] table] eq "corner" && [dict get [lindex $tables 2] line] == 12} "last table: [lindex $tables 2]"
}

foreach {name line words} {
    text_after_value     {min = 7 dB}                          {dB}
    unclosed_array       {corners = ["tt", "ss"}               {not closed}
    multiline_array      {corners = [}                         {not closed}
    nested_array         {corners = [["tt"]]}                  {strings, numbers}
    unclosed_table       "at = \{temp = 27"                   {not closed}
    nested_table         {at = {temp = {low = -40}}}           {another}
    table_trailing_comma {at = {temp = 27,}}                   {key = value}
    leading_zero         {min = 07}                            {7}
    two_points           {min = 1.2.3}                         {.3}
    word                 {stretch = yes}                       {yes}
    infinity             {max = inf}                           {inf}
    bad_escape           {unit = "\q"}                         {escape}
    multiline_string     {about = """text"""}                  {text}
    unclosed_string      {unit = "dB}                          {dB}
    dotted_key           {at.temp = 27}                        {at.temp}
    no_value             {min =}                               {min}
    no_equals            {min 7}                               {key = value}
    subtable             {[spec.at]}                           {table header}
    duplicate_key        {name = "other"}                      {twice}
} {
    case reader_$name [string map [list @NAME@ $name @LINE@ [list $line] @WORDS@ [list $words]] {
        set path [file join $::folder reader_@NAME@.toml]
        set line @LINE@
        write $path "kind = \"analog\"\n\[\[spec\]\]\nname = \"gain\"\n$line\n"
        fails {limits::read $path} [list $path:4: {*}@WORDS@]
    }]
}

foreach {name text words} {
    no_name        "figure = \"ac.gain_db\"\n"                                      {:2: {no name}}
    no_figure      "name = \"gain\"\n"                                              {:2: {no figure}}
    twice          "name = \"gain\"\nfigure = \"ac.gain_db\"\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\n" {:5: {gain given twice}}
    min_string     "name = \"gain\"\nfigure = \"ac.gain_db\"\nmin = \"7\"\n"         {:2: {min must be a number}}
    bad_figure     "name = \"gain\"\nfigure = \"gain_db\"\n"                        {:2: {BENCH.NAME}}
    zero_samples   "name = \"gain\"\nfigure = \"ac.gain_db\"\nsamples = 0\n"         {:2: {not a count}}
    at_word        "name = \"gain\"\nfigure = \"ac.gain_db\"\nat = \{temp = \[-40, \"hot\"\]\}\n" {:2: {at.temp holds hot}}
    corner_number  "name = \"gain\"\nfigure = \"ac.gain_db\"\ncorners = \[1\]\n"     {:2: {corners must be strings}}
} {
    case reader_spec_$name [string map [list @NAME@ $name @TEXT@ [list $text] @WORDS@ [list $words]] {
        set path [file join $::folder spec_@NAME@.toml]
        set text @TEXT@
        write $path "kind = \"analog\"\n\[\[spec\]\]\n$text"
        set words @WORDS@
        fails {limits::specs $path} [list $path[lindex $words 0] {*}[lrange $words 1 end]]
    }]
}

case reader_no_spec {
    set path [file join $::folder no_spec.toml]
    write $path "kind = \"analog\"\n\[\[corner\]\]\nname = \"tt\"\n"
    fails {limits::specs $path} [list $path {no [[spec]] row}]
}

case reader_missing_file {
    fails {limits::specs tests/cases/datasheet_absent.toml} {tests/cases/datasheet_absent.toml {not found}}
}

run_cases $misses
