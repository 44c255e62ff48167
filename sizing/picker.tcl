# Choosing the driver's sizes from the study's tables

namespace eval picker {
    # The binding rows with our margins: 2 dB on the gain, 20 % on the others
    variable targets {
        gain_min   9.0
        idd_max    2.4
        settle_max 80.0
        swing_min  0.96
        off_max    1.6
    }
    variable sweep_columns {candidate topology corner temp vdd gain idd}
}

# Rows of a sweep table, every figure a number
proc picker::load {file} {
    variable sweep_columns
    lassign [table::read $file $sweep_columns] columns rows
    set checked {}
    set line 1
    foreach row $rows {
        incr line
        foreach column {temp vdd gain idd} {
            dict set row $column [table::number $file $line $column [dict get $row $column]]
        }
        lappend checked $row
    }
    return $checked
}

# One line per candidate: its worst gain over every point and where, and its
# supply current at tt, 1.8 V, 27 C
proc picker::summary {rows} {
    set order {}
    foreach row $rows {
        set name [dict get $row candidate]
        if {![info exists worst($name)]} {
            lappend order $name
            set worst($name) Inf
            set first($name) $row
        }
        set gain [dict get $row gain]
        if {$gain < $worst($name)} {
            set worst($name) $gain
            set where($name) "[dict get $row corner] [dict get $row temp] C [dict get $row vdd] V"
        }
        if {[dict get $row corner] eq "tt" && [dict get $row temp] == 27 && [dict get $row vdd] == 1.8} {
            if {[info exists typical($name)]} {
                error "candidate $name has two rows at tt, 27 C, 1.8 V"
            }
            set typical($name) [dict get $row idd]
        }
    }
    set list {}
    foreach name $order {
        if {![info exists typical($name)]} {
            error "candidate $name has no row at tt, 27 C, 1.8 V"
        }
        lappend list [dict merge $first($name) [dict create worst_gain $worst($name) \
                          worst_at $where($name) idd_tt $typical($name)]]
    }
    return $list
}

# Candidates that meet the gain and current targets, least current first
proc picker::shortlist {summaries count} {
    variable targets
    set passing {}
    foreach summary $summaries {
        if {[dict get $summary worst_gain] >= [dict get $targets gain_min]
                && [dict get $summary idd_tt] <= [dict get $targets idd_max]} {
            lappend passing $summary
        }
    }
    # lsort is a stable merge sort, so equal currents keep the larger gain first
    set passing [lsort -decreasing -command [list picker::by worst_gain] $passing]
    set passing [lsort -command [list picker::by idd_tt] $passing]
    return [lrange $passing 0 [expr {$count - 1}]]
}

proc picker::by {key a b} {
    set x [dict get $a $key]
    set y [dict get $b $key]
    return [expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}]
}

# Why a finalist misses a target, or nothing. A finalist carries its worst
# figures: settle_ns (empty when a run printed none), swing_vpp and off_ua.
proc picker::misses {finalist} {
    variable targets
    set reasons {}
    if {[dict get $finalist worst_gain] < [dict get $targets gain_min]} {
        lappend reasons "worst gain [dict get $finalist worst_gain] dB"
    }
    if {[dict get $finalist idd_tt] > [dict get $targets idd_max]} {
        lappend reasons "current [dict get $finalist idd_tt] mA"
    }
    set settle [dict get $finalist settle_ns]
    if {$settle eq ""} {
        lappend reasons "no start-up figure"
    } elseif {$settle > [dict get $targets settle_max]} {
        lappend reasons "start-up $settle ns"
    }
    set swing [dict get $finalist swing_vpp]
    if {$swing eq ""} {
        lappend reasons "no compression figure"
    } elseif {$swing < [dict get $targets swing_min]} {
        lappend reasons "swing $swing V"
    }
    if {[dict get $finalist off_ua] > [dict get $targets off_max]} {
        lappend reasons "off current [dict get $finalist off_ua] uA"
    }
    return $reasons
}

# The finalist of least current at tt that meets every target, or an empty
# string when none does
proc picker::choose {finalists} {
    set best ""
    foreach finalist $finalists {
        if {[llength [misses $finalist]]} {
            continue
        }
        if {$best eq "" || [dict get $finalist idd_tt] < [dict get $best idd_tt]} {
            set best $finalist
        }
    }
    return $best
}

# The instance line of a pick (as sizing/pick.tcl writes it) between in, out,
# vdd, en and the ground node given
proc picker::instance {name pick ground} {
    set line "$name in out vdd en $ground drv_[dict get $pick topology]"
    dict for {key value} [dict remove $pick topology] {
        append line " $key=$value"
    }
    return $line
}
