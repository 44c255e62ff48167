# Tests of the driver's schematic: xschem/netlist.sh, and the netlist that it
# writes against sizing/pick.tcl and the driver's device list

source [file join [file dirname [info script]] harness.tcl]

set folder [file join $root build tests driver_schematic]
file delete -force $folder
file mkdir $folder
set netlist [file join $folder txdriver.spice]

# Every device of the driver with its nets (d g s b), its finger width in um
# and its total width, given in um or as a key of the pick. The two series
# switches share wsw, which is checked on their sum.
set fets {
    MNA   nfet {out gn sn vss}      2.0 wn
    MPA   pfet {out gp vdd vdd}     3.0 wp
    MNB   nfet {vdd vss sn vss}     2.0 4
    MPB   pfet {vdd vdd vdd vdd}    3.0 6
    DN1   nfet {sn sn sn vss}       2.0 2
    DN2   nfet {sn sn sn vss}       2.0 2
    DP1   pfet {vdd vdd vdd vdd}    3.0 3
    DP2   pfet {vdd vdd vdd vdd}    3.0 3
    MSW1  nfet {sn en vss vss}      2.0 {}
    MSW2  nfet {sn en vss vss}      2.0 {}
    MSR   nfet {rs en vss vss}      2.0 4
    MREF  pfet {bias bias vdd vdd}  3.0 wr
    MOUT  pfet {vdd bias vdd vdd}   3.0 wr
    MD1   pfet {bias vdd vdd vdd}   3.0 3
    MD2   pfet {bias vdd vdd vdd}   3.0 3
    MPU   pfet {bias en vdd vdd}    1.0 1
    MHOLD pfet {out en vdd vdd}     1.0 1
}

# Resistor chains: segments, ends, and the pick's value
set chains {
    Rf   4 {out gn}  rf
    Rb   5 {bias gp} rb
    Rref 4 {bias rs} rref
}

# Coupling capacitors: top and bottom plate
set capacitors {
    CCN {gn in}
    CCP {gp in}
}

set tolerance 0.03

# Reading

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A SPICE number with an optional scale suffix (12.5k, 1p)
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "not a number: '$text'"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# The pick of a pick file, with every value that the schematic follows
proc read_pick {path} {
    expect {[file isfile $path]} "no pick at $path"
    set interp [interp create -safe]
    set status [catch {$interp eval [text_of $path]} message]
    set pick [expr {$status ? "" : [$interp eval {if {[info exists pick]} {set pick}}]}]
    interp delete $interp
    expect {!$status} "$path is garbled: $message"
    expect {$pick ne ""} "$path sets no pick"
    expect {[llength $pick] % 2 == 0} "$path: pick is not a list of names and values"
    set values [dict create]
    foreach key {wn wp wsw wr rf rb rref cc} {
        expect {[dict exists $pick $key]} "$path: pick has no $key"
        set status [catch {spice_value [dict get $pick $key]} value]
        expect {!$status} "$path: pick $key is $value"
        dict set values $key $value
    }
    return $values
}

# One device line: {name {model nets parameters}}. Quoted expressions such as
# the kit's ad='...' hold spaces, so they are blanked before the split.
proc device_line {path line} {
    expect {[regexp -all ' $line] % 2 == 0} "$path: garbled line, unbalanced quote: $line"
    set words [regexp -all -inline {\S+} [regsub -all {'[^']*'} $line {''}]]
    set name [lindex $words 0]
    expect {[regexp {^X(\w+)$} $name -> name]} "$path: garbled line: $line"
    set at [lsearch -regexp $words {^sky130_fd_pr__}]
    expect {$at >= 2} "$path: garbled line, $name has no kit device: $line"
    set nets [lrange $words 1 $at-1]
    expect {[lsearch $nets *=*] < 0} "$path: garbled line, $name has a parameter among its nets: $line"
    set parameters [dict create]
    foreach word [lrange $words $at+1 end] {
        expect {[regexp {^(\w+)=(\S+)$} $word -> key value]} "$path: garbled line, $name has '$word': $line"
        set key [string tolower $key]
        if {$key in {w l nf m mult}} {
            expect {[string is double -strict $value]} "$path: garbled line, $name $key is '$value': $line"
        }
        dict set parameters $key $value
    }
    set model [string range [lindex $words $at] [string length sky130_fd_pr__] end]
    return [list $name [dict create model $model nets $nets parameters $parameters]]
}

# The devices of .subckt txdriver in a netlist, by name without the X
proc read_netlist {path} {
    expect {[file isfile $path]} "no netlist at $path"
    set lines {}
    foreach line [split [text_of $path] \n] {
        if {[string match +* $line]} {
            expect {[llength $lines]} "$path: continuation line with nothing before it"
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set devices [dict create]
    set state before
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+txdriver(\s.*)?$} $line -> ports]} {
            expect {$state eq "before"} "$path: a second .subckt txdriver"
            expect {[string trim $ports] eq "in out en vdd vss"} "$path: ports '[string trim $ports]', not 'in out en vdd vss'"
            set state inside
            continue
        }
        if {$state ne "inside"} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set state after
            continue
        }
        lassign [device_line $path $line] name device
        expect {![dict exists $devices $name]} "$path: $name twice"
        dict set devices $name $device
    }
    expect {$state ne "before"} "$path has no .subckt txdriver"
    expect {$state eq "after"} "$path: .subckt txdriver has no .ends"
    return $devices
}

# Checks, each returning a list of problems

proc parameter {devices name key} {
    return [dict get $devices $name parameters $key]
}

proc ohms {segments} {
    # res_high_po_0p69 at tt in the kit's model (libs.tech/combined): 325 ohm
    # per square over an effective width of 0.689 um and a length of
    # l + 0.247 um, plus a head of 345.83 ohm squares over 0.8448 um.
    set total 0.0
    foreach length $segments {
        set total [expr {$total + 325.0 * ($length + 0.247) / 0.689 + 345.8312 / 0.8448}]
    }
    return $total
}

proc farads {width length} {
    return [expr {2.0e-15 * ($width + 0.15) * ($length + 0.15)}]
}

proc off_by {value target} {
    return [expr {abs($value - $target) > $::tolerance * abs($target)}]
}

# Every device of the list with its model and nets, a series chain for each
# resistor, and nothing else
proc device_problems {devices} {
    set problems {}
    set known {}
    foreach {name kind nets finger width} $::fets {
        lappend known $name
        if {![dict exists $devices $name]} {
            lappend problems "$name: missing"
            continue
        }
        if {[dict get $devices $name model] ne "${kind}_01v8"} {
            lappend problems "$name: [dict get $devices $name model], not ${kind}_01v8"
        }
        if {[dict get $devices $name nets] ne $nets} {
            lappend problems "$name: nets [dict get $devices $name nets], not $nets"
        }
    }
    foreach {name plates} $::capacitors {
        lappend known $name
        if {![dict exists $devices $name]} {
            lappend problems "$name: missing"
        } elseif {[dict get $devices $name model] ne "cap_mim_m3_1"} {
            lappend problems "$name: [dict get $devices $name model], not cap_mim_m3_1"
        } elseif {[dict get $devices $name nets] ne $plates} {
            lappend problems "$name: plates [dict get $devices $name nets], not $plates"
        }
    }

    # nets of every pin, to find the chains' inner nets
    set uses [dict create]
    dict for {name device} $devices {
        foreach net [dict get $device nets] {
            dict incr uses $net
        }
    }
    foreach {prefix count ends key} $::chains {
        set segments {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend known $prefix$index
            if {![dict exists $devices $prefix$index]} {
                lappend problems "$prefix$index: missing"
            } else {
                lappend segments $prefix$index
            }
        }
        if {[llength $segments] < $count} {
            continue
        }
        set broken 0
        foreach name $segments {
            lassign [dict get $devices $name nets] first second body
            if {[dict get $devices $name model] ne "res_high_po_0p69"} {
                lappend problems "$name: [dict get $devices $name model], not res_high_po_0p69"
                set broken 1
            } elseif {[llength [dict get $devices $name nets]] != 3 || $body ne "vss"} {
                lappend problems "$name: nets [dict get $devices $name nets], not two ends and vss"
                set broken 1
            }
        }
        if {$broken} {
            continue
        }

        # walk from the first end through every segment to the second
        set at [lindex $ends 0]
        set left $segments
        while {[llength $left]} {
            set next {}
            foreach name $left {
                lassign [dict get $devices $name nets] first second
                if {$first eq $at} {
                    set next [list $name $second]
                } elseif {$second eq $at} {
                    set next [list $name $first]
                }
            }
            if {$next eq ""} {
                break
            }
            lassign $next name at
            set left [lsearch -all -inline -exact -not $left $name]
            if {[llength $left] && [dict get $uses $at] != 2} {
                lappend problems "$prefix: inner net $at has [dict get $uses $at] pins, not 2"
            }
        }
        if {[llength $left] || $at ne [lindex $ends 1]} {
            lappend problems "$prefix: segments $segments do not run in series from [lindex $ends 0] to [lindex $ends 1]"
        }
    }

    dict for {name device} $devices {
        if {$name ni $known} {
            lappend problems "$name: unexpected device"
        }
        foreach key {m mult} {
            if {[dict exists $device parameters $key] && [dict get $device parameters $key] != 1} {
                lappend problems "$name: $key=[dict get $device parameters $key], a multiplier"
            }
        }
    }
    return $problems
}

# Widths, lengths and fingers against the pick, and the passives' values
proc size_problems {devices pick} {
    set problems {}
    foreach {name kind nets finger width} $::fets {
        if {![dict exists $devices $name]} {
            lappend problems "$name: missing"
            continue
        }
        set absent {}
        foreach key {w l nf} {
            if {![dict exists $devices $name parameters $key]} {
                lappend absent $key
            }
        }
        if {[llength $absent]} {
            lappend problems "$name: no $absent"
            continue
        }
        set w [parameter $devices $name w]
        set l [parameter $devices $name l]
        set nf [parameter $devices $name nf]
        if {$l != 0.15} {
            lappend problems "$name: L $l, not 0.15"
        }
        if {abs($nf * $finger - $w) > 1e-6} {
            lappend problems "$name: nf $nf, where W $w over $finger um fingers needs [format %g [expr {$w / $finger}]]"
        }
        if {$width eq ""} {
            continue
        }
        if {[dict exists $pick $width]} {
            set target [dict get $pick $width]
            if {abs($w - $target) > 1e-6} {
                lappend problems "$name: W $w against $width [format %g $target] of the pick"
            }
        } elseif {abs($w - $width) > 1e-6} {
            lappend problems "$name: W $w, not $width"
        }
    }
    if {[dict exists $devices MSW1 parameters w] && [dict exists $devices MSW2 parameters w]} {
        set sum [expr {[parameter $devices MSW1 w] + [parameter $devices MSW2 w]}]
        if {abs($sum - [dict get $pick wsw]) > 1e-6} {
            lappend problems "MSW1 + MSW2: W [format %g $sum] against wsw [format %g [dict get $pick wsw]] of the pick"
        }
    }

    foreach {prefix count ends key} $::chains {
        set lengths {}
        foreach name [dict keys $devices $prefix*] {
            if {[regexp "^$prefix\\d+\$" $name]} {
                if {![dict exists $devices $name parameters l]} {
                    lappend problems "$name: no L"
                    continue
                }
                lappend lengths [parameter $devices $name l]
            }
        }
        set value [ohms $lengths]
        if {[off_by $value [dict get $pick $key]]} {
            lappend problems "$prefix: [format %.0f $value] ohm from [llength $lengths] segments of $lengths um against $key [format %g [dict get $pick $key]] ohm of the pick"
        }
    }

    foreach {name plates} $::capacitors {
        if {![dict exists $devices $name parameters w] || ![dict exists $devices $name parameters l]} {
            lappend problems "$name: no W or L"
            continue
        }
        set w [parameter $devices $name w]
        set l [parameter $devices $name l]
        set value [farads $w $l]
        if {[off_by $value [dict get $pick cc]]} {
            lappend problems "$name: [format %.1f [expr {$value * 1e15}]] fF from $w x $l um against cc [format %g [expr {[dict get $pick cc] * 1e15}]] fF of the pick"
        }
    }
    return $problems
}

# The whole check of a netlist against a pick file, which fails with every problem
proc check {path {pick_path sizing/pick.tcl}} {
    set pick [read_pick $pick_path]
    set devices [read_netlist $path]
    set problems {}
    foreach problem [concat [device_problems $devices] [size_problems $devices $pick]] {
        if {$problem ni $problems} {
            lappend problems $problem
        }
    }
    expect {![llength $problems]} "$path against $pick_path: [join $problems {; }]"
}

# The netlister

# Run xschem/netlist.sh into a folder, with HOME on a fresh empty folder as
# in CI unless the settings say otherwise
proc netlister {target {settings {}}} {
    set home [file join $::folder home[incr ::homes]]
    file delete -force $home
    file mkdir $home
    return [command env {*}$settings HOME=$home bash xschem/netlist.sh $target]
}

proc refused_by_netlister {settings words} {
    set target [file join $::folder refused[incr ::refusals]]
    lassign [netlister $target $settings] code output
    expect {$code != 0} "netlist.sh succeeded with $settings: $output"
    foreach word $words {
        expect {[string first $word $output] >= 0} "message does not name '$word': $output"
    }
    expect {![file exists [file join $target txdriver.spice]]} "netlist.sh left a netlist in $target"
}

case netlister_writes_the_netlist {
    lassign [netlister $::folder] code output
    expect {$code == 0} "netlist.sh failed: $output"
    expect {[file isfile $::netlist]} "no netlist at $::netlist: $output"
    expect {[llength [glob -nocomplain -directory $::folder .netlist.*]] == 0} "netlist.sh left its scratch folder"
}

case netlister_without_home {
    set target [file join $::folder without_home]
    lassign [command env -u HOME bash xschem/netlist.sh $target] code output
    expect {$code == 0} "netlist.sh failed without HOME: $output"
    expect {[file isfile [file join $target txdriver.spice]]} "no netlist without HOME: $output"
}

# Runs started together on one fresh HOME, as make -j would start them
case netlisters_started_together {
    set home [file join $::folder home_shared]
    file delete -force $home
    file mkdir $home
    set pipes {}
    foreach index {1 2 3 4 5 6} {
        set target [file join $::folder together$index]
        lappend pipes $target [open |[list env HOME=$home bash xschem/netlist.sh $target 2>@1]]
    }
    set failures {}
    foreach {target pipe} $pipes {
        set output [read $pipe]
        if {[catch {close $pipe} message] || ![file isfile [file join $target txdriver.spice]]} {
            lappend failures "$target: $output"
        }
    }
    expect {![llength $failures]} "runs without a netlist: $failures"
}

case netlister_needs_pdk_root {
    refused_by_netlister {-u PDK_ROOT} {PDK_ROOT}
}

case netlister_needs_pdk {
    refused_by_netlister {-u PDK} {"PDK is not set"}
}

case netlister_refuses_an_unknown_kit {
    refused_by_netlister {PDK=nokit} {nokit xschemrc}
}

case netlister_needs_xschem {
    set path {}
    foreach entry [split $::env(PATH) :] {
        if {![file executable [file join $entry xschem]]} {
            lappend path $entry
        }
    }
    refused_by_netlister [list PATH=[join $path :]] {"xschem is not on PATH"}
}

# The netlist against the device list and the pick

case devices_with_their_nets {
    set problems [device_problems [read_netlist $::netlist]]
    expect {![llength $problems]} [join $problems {; }]
}

case sizes_match_the_pick {
    set devices [read_netlist $::netlist]
    set problems [size_problems $devices [read_pick sizing/pick.tcl]]
    expect {![llength $problems]} [join $problems {; }]
    foreach {prefix count ends key} $::chains {
        set lengths {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend lengths [parameter $devices $prefix$index l]
        }
        puts "      $prefix [format %.0f [ohms $lengths]] ohm by hand"
    }
    puts "      CCN [format %.1f [expr {[farads [parameter $devices CCN w] [parameter $devices CCN l]] * 1e15}]] fF by hand"
}

# The netlist runs at tt with the kit's models, and draws about the current
# that the sizing study found for its pick
case netlist_simulates {
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    expect {[file exists $models]} "no models at $models"
    expect {[file isfile $::netlist]} "no netlist at $::netlist"
    set output [bench_on tests/cases/driver_op.sp ".include [file normalize $::netlist]" \
                    ".lib $models tt\n.param vdd=1.8\n.temp 27"]
    set current [printed $output idd_ma]
    set interp [interp create -safe]
    $interp eval [text_of sizing/pick.tcl]
    set study [dict get [$interp eval {set figures}] idd_tt]
    interp delete $interp
    puts "      idd [format %.3f $current] mA at tt, [format %.3f $study] mA in the sizing study"
    expect {abs($current - $study) <= 0.1 * $study} "idd $current mA at tt, the sizing study's $study mA"
}

# A pick that moved, checked against the schematic that did not

proc moved_pick {file key words} {
    set pick [read_pick sizing/pick.tcl]
    set moved [read_pick $file]
    set changed {}
    dict for {name value} $pick {
        if {[dict get $moved $name] != $value} {
            lappend changed $name
        }
    }
    expect {$changed eq $key} "$file moves [expr {$changed eq "" ? "nothing" : $changed}] from sizing/pick.tcl, not $key"
    fails {check $::netlist $file} [list $file $key {*}$words]
}

foreach {name key words} {
    wn50    wn   {MNA}
    wp80    wp   {MPA}
    wsw100  wsw  {"MSW1 + MSW2"}
    wr8     wr   {MREF MOUT}
    rf15k   rf   {Rf ohm}
    rb20k   rb   {Rb ohm}
    rref12k rref {Rref ohm}
    cc2p    cc   {CCN CCP fF}
} {
    case pick_moves_$key [list moved_pick tests/cases/driver_pick_$name.tcl $key $words]
}

case pick_without_a_key {
    fails {check $::netlist tests/cases/driver_pick_nowp.tcl} {driver_pick_nowp.tcl "no wp"}
}

case pick_with_a_word {
    fails {check $::netlist tests/cases/driver_pick_wordwn.tcl} {driver_pick_wordwn.tcl wn forty}
}

case pick_garbled {
    fails {check $::netlist tests/cases/driver_pick_garbled.tcl} {driver_pick_garbled.tcl garbled}
}

case pick_missing {
    fails {check $::netlist tests/cases/driver_pick_absent.tcl} {"no pick" driver_pick_absent.tcl}
}

# Broken copies of the netlist, each with one change

proc broken {name pattern replacement} {
    set text [text_of $::netlist]
    set count [regsub -line $pattern $text $replacement text]
    expect {$count == 1} "cannot make the $name netlist: '$pattern' is not in $::netlist once"
    set path [file join $::folder broken_$name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

foreach {name pattern replacement words} {
    width      {^(XMNA .* W=)40 }          {\142 }      {MNA "W 42" wn}
    fingers    {^(XMPA .* nf=)20 }         {\115 }      {MPA "nf 15"}
    length     {^(XMSR .* L=)0\.15 }       {\10.18 }    {MSR "L 0.18"}
    segment    {^(XRref2 .* L=)4\.185 }    {\18 }       {Rref ohm rref}
    multiplier {^(XMSW1 .*\n\+.*) m=1$}    {\1 m=2}     {MSW1 m=2 multiplier}
    net        {^XMHOLD out en }           {XMHOLD out vss } {MHOLD nets}
    chain      {^XRf3 (\S+) }              {XRf3 stray } {Rf series}
    extra      {^XMSW2 }                   {XMSW3 }     {MSW3 unexpected MSW2 missing}
    plates     {^XCCN gn in }              {XCCN in gn } {CCN plates}
    ports      {^\.subckt txdriver .*$}    {.subckt txdriver in out en vdd} {ports}
    number     {^(XMNA .* W=)40 }          {\14O }      {garbled MNA 4O}
    cut        {^XMSR .*$}                 {XMSR rs en} {garbled MSR}
    unquoted   {^(XMPA .* ad=)'}           {\1}         {garbled quote}
    subckt     {^\.subckt txdriver }       {.subckt driver } {".subckt txdriver"}
    ends       {^\.ends$}                  {}           {.ends}
} {
    case netlist_$name [string map [list @NAME@ $name @PATTERN@ [list $pattern] @REPLACEMENT@ [list $replacement] @WORDS@ [list $words]] {
        set path [broken @NAME@ @PATTERN@ @REPLACEMENT@]
        fails {check $path} [list $path {*}@WORDS@]
    }]
}

case netlist_device_missing {
    set text [text_of $::netlist]
    expect {[regsub {\nXMD2 [^\n]*\n(\+[^\n]*\n)*} $text \n text] == 1} "no XMD2 in $::netlist"
    set path [file join $::folder broken_missing.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    fails {check $path} [list $path "MD2: missing"]
}

case netlist_missing {
    fails {check [file join $::folder absent.spice]} {"no netlist" absent.spice}
}

case netlist_empty {
    set path [file join $::folder empty.spice]
    close [open $path w]
    fails {check $path} {".subckt txdriver" empty.spice}
}

run_cases
