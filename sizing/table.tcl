# CSV tables of a study, one row a dict

namespace eval table {}

proc table::fail {file line message} {
    if {$line eq ""} {
        return -code error -errorcode TABLE "$file: $message"
    }
    return -code error -errorcode TABLE "$file:$line: $message"
}

proc table::field {value} {
    if {[regexp {[",]|^\s|\s$} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

# The fields of one line, or an error message when a quote is left open
proc table::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character ne "\""} {
                append field $character
            } elseif {[string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } else {
                set quoted 0
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        return -code error "a quote is not closed"
    }
    lappend fields $field
    return $fields
}

proc table::write {file columns rows} {
    if {![llength $columns] || "" in $columns} {
        fail $file "" "columns must be named: $columns"
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        fail $file "" "a column is named twice in $columns"
    }

    # Lines
    set lines [list [join [lmap column $columns {field $column}] ,]]
    set number 0
    foreach row $rows {
        incr number
        set line {}
        foreach column $columns {
            if {![dict exists $row $column]} {
                fail $file "" "row $number has no $column"
            }
            set value [dict get $row $column]
            if {$value eq "" || [regexp {[\r\n]} $value]} {
                fail $file "" "row $number has $column \"$value\", which would not read back"
            }
            lappend line [field $value]
        }
        lappend lines [join $line ,]
    }

    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

proc table::read {file {required {}}} {
    if {![file isfile $file]} {
        fail $file "" "table not found"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail $file "" "table is empty"
    }
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [lmap line [split $text \n] {string trimright $line \r}]

    # Header
    if {[catch {fields [lindex $lines 0]} columns]} {
        fail $file 1 $columns
    }
    set seen {}
    foreach column $columns {
        if {$column eq ""} {
            fail $file 1 "a column has no name"
        }
        if {$column in $seen} {
            fail $file 1 "column $column named twice"
        }
        lappend seen $column
    }
    foreach column $required {
        if {$column ni $columns} {
            fail $file 1 "no column $column"
        }
    }

    # Rows
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {fields $line} values]} {
            fail $file $number $values
        }
        if {[llength $values] != [llength $columns]} {
            fail $file $number "[llength $values] fields where the header has [llength $columns]"
        }
        set row {}
        foreach column $columns value $values {
            if {$value eq ""} {
                fail $file $number "$column is empty"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    return [list $columns $rows]
}

proc table::number {file line column value} {
    set trimmed [string trim $value]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $trimmed]} {
        fail $file $line "$column is not a number: $value"
    }
    set number [expr {double($trimmed)}]
    if {$number in {Inf -Inf}} {
        fail $file $line "$column is out of range: $value"
    }
    return $number
}
