# The tables of a signoff limits file, read from the subset of TOML that such files use

namespace eval limits {
    variable spec_kinds {
        name string figure string unit string about string reason string
        statistic string cell string min number max number samples number
        stretch boolean corners array at table
    }
}

proc limits::fail {file line message} {
    if {$line eq ""} {
        return -code error -errorcode LIMITS "$file: $message"
    }
    return -code error -errorcode LIMITS "$file:$line: $message"
}

proc limits::problem {message} {
    return -code error -errorcode {LIMITS LINE} $message
}

# What may follow a value on its line
proc limits::ends {rest} {
    return [regexp {^(?:$|[ \t,\]\}#])} $rest]
}

# A string, number or boolean at the start of TEXT, as {{KIND VALUE} REST}
proc limits::scalar {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
        regsub -all {\\(?:[btnfr"\\]|u[0-9A-Fa-f]{4}|U[0-9A-Fa-f]{8})} $body {} plain
        if {[string first \\ $plain] >= 0} {
            problem "unknown escape in the string \"$body\""
        }
        set value [list string [subst -nocommands -novariables $body]]
    } elseif {[regexp {^'([^']*)'(.*)$} $text -> body rest]} {
        set value [list string $body]
    } elseif {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        set value [list boolean $word]
    } elseif {[regexp {^([-+]?(?:0|[1-9](?:_?\d)*)(?:\.\d(?:_?\d)*)?(?:[eE][-+]?\d(?:_?\d)*)?)(.*)$} $text -> digits rest]} {
        set value [list number [string trimleft [string map {_ {}} $digits] +]]
    } else {
        problem "not a string, number or boolean: $text"
    }
    if {![ends $rest]} {
        problem "unexpected text after [lindex $value 1]: $rest"
    }
    return [list $value $rest]
}

# A one-line array of scalars at the start of TEXT, as {{array ITEMS} REST}
proc limits::list_value {text} {
    set rest [string trimleft [string range $text 1 end] " \t"]
    set items {}
    while {[string index $rest 0] ne "\]"} {
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            problem "array not closed on its line"
        }
        if {[string index $rest 0] in {\[ \{}} {
            problem "an array may hold only strings, numbers and booleans"
        }
        lassign [scalar $rest] item rest
        lappend items $item
        set rest [string trimleft $rest " \t"]
        switch -- [string index $rest 0] {
            , {
                set rest [string trimleft [string range $rest 1 end] " \t"]
            }
            \] {}
            default {
                problem "array not closed on its line"
            }
        }
    }
    return [list [list array $items] [string range $rest 1 end]]
}

# A one-line inline table of scalars and arrays, as {{table ENTRIES} REST}
proc limits::table_value {text} {
    set rest [string trimleft [string range $text 1 end] " \t"]
    set entries {}
    if {[string index $rest 0] eq "\}"} {
        return [list [list table $entries] [string range $rest 1 end]]
    }
    while 1 {
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*(.*)$} $rest -> key rest]} {
            problem "expected key = value in the inline table: $rest"
        }
        if {[dict exists $entries $key]} {
            problem "$key given twice in the inline table"
        }
        switch -- [string index $rest 0] {
            \{ {
                problem "an inline table may not hold another"
            }
            \[ {
                lassign [list_value $rest] value rest
            }
            default {
                lassign [scalar $rest] value rest
            }
        }
        dict set entries $key $value
        set rest [string trimleft $rest " \t"]
        switch -- [string index $rest 0] {
            , {
                set rest [string trimleft [string range $rest 1 end] " \t"]
            }
            \} {
                return [list [list table $entries] [string range $rest 1 end]]
            }
            default {
                problem "inline table not closed on its line"
            }
        }
    }
}

# The value of a key = value line, as {KIND VALUE}. An array's VALUE is a list
# of such pairs, an inline table's a dict of them.
proc limits::value {text} {
    set text [string trimleft $text " \t"]
    switch -- [string index $text 0] {
        \[ {
            lassign [list_value $text] value rest
        }
        \{ {
            lassign [table_value $text] value rest
        }
        default {
            lassign [scalar $text] value rest
        }
    }
    set rest [string trim $rest " \t"]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        problem "unexpected text after the value: $rest"
    }
    return $value
}

# A value without its kinds: a string, a list or a dict
proc limits::plain {value} {
    lassign $value kind body
    switch -- $kind {
        array {
            return [lmap item $body {plain $item}]
        }
        table {
            return [dict map {key item} $body {plain $item}]
        }
        default {
            return $body
        }
    }
}

# Every table of FILE in order, each a dict of table (the header's name, or
# {} for the keys before the first header), line, keys and the line of each key
proc limits::read {file} {
    if {![file isfile $file]} {
        fail $file "" "limits file not found"
    }
    if {[catch {open $file r} channel]} {
        fail $file "" "cannot be read: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel

    set tables [list [dict create table {} line 0 keys {} lines {}]]
    set headers {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set trimmed [string trim $line " \t\r"]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        # Headers
        if {[string index $trimmed 0] eq "\["} {
            if {[regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\][ \t]*(?:#.*)?$} $trimmed -> name]} {
                lappend tables [dict create table $name line $row keys {} lines {}]
                continue
            }
            if {[regexp {^\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\][ \t]*(?:#.*)?$} $trimmed -> name]} {
                if {$name in $headers} {
                    fail $file $row "table \[$name\] given twice"
                }
                lappend headers $name
                lappend tables [dict create table $name line $row keys {} lines {}]
                continue
            }
            fail $file $row "not a table header that these files use: $trimmed"
        }

        # Keys
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=(.*)$} $trimmed -> key given]} {
            fail $file $row "not a key = value line: $trimmed"
        }
        set table [lindex $tables end]
        if {[dict exists $table keys $key]} {
            fail $file $row "$key given twice"
        }
        if {[catch {value $given} value options]} {
            if {[lindex [dict get $options -errorcode] 1] ne "LINE"} {
                return -options $options $value
            }
            fail $file $row "$key: $value"
        }
        dict set table keys $key $value
        dict set table lines $key $row
        lset tables end $table
    }
    return $tables
}

# The [[spec]] rows of FILE, each a dict of line and keys (typed as
# limits::value gives them)
proc limits::specs {file} {
    variable spec_kinds
    set rows {}
    set names {}
    foreach table [read $file] {
        if {[dict get $table table] ne "spec"} {
            continue
        }
        set line [dict get $table line]
        set keys [dict get $table keys]
        dict for {key value} $keys {
            if {[dict exists $spec_kinds $key] && [lindex $value 0] ne [dict get $spec_kinds $key]} {
                fail $file $line "$key must be a [dict get $spec_kinds $key], not [lindex $value 0] [list [plain $value]]"
            }
        }
        foreach key {name figure} {
            if {![dict exists $keys $key]} {
                fail $file $line "spec row has no $key"
            }
        }
        set name [lindex [dict get $keys name] 1]
        if {$name in $names} {
            fail $file $line "spec row $name given twice"
        }
        lappend names $name
        if {![regexp {^\w+\.\w+$} [lindex [dict get $keys figure] 1]]} {
            fail $file $line "$name: figure [lindex [dict get $keys figure] 1] is not BENCH.NAME"
        }
        if {[dict exists $keys samples]} {
            set samples [lindex [dict get $keys samples] 1]
            if {![string is integer -strict $samples] || $samples < 1} {
                fail $file $line "$name: samples = $samples is not a count"
            }
        }
        if {[dict exists $keys at]} {
            foreach key {temp vdd} {
                if {![dict exists [lindex [dict get $keys at] 1] $key]} {
                    continue
                }
                set value [dict get [lindex [dict get $keys at] 1] $key]
                set values [list $value]
                if {[lindex $value 0] eq "array"} {
                    set values [lindex $value 1]
                }
                foreach item $values {
                    if {[lindex $item 0] ne "number"} {
                        fail $file $line "$name: at.$key holds [list [plain $item]], which is not a number"
                    }
                }
            }
        }
        if {[dict exists $keys corners]} {
            foreach item [lindex [dict get $keys corners] 1] {
                if {[lindex $item 0] ne "string"} {
                    fail $file $line "$name: corners must be strings, not [lindex $item 1]"
                }
            }
        }
        lappend rows [dict create line $line keys $keys]
    }
    if {![llength $rows]} {
        fail $file "" "no \[\[spec\]\] row"
    }
    return $rows
}
