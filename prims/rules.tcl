# sky130A layout rules used by the generators, in um, by the kit's rule names.
# Values are those of the kit's Magic technology file (sky130A.tech).

namespace eval rules {
    variable grid 0.005
    variable table
    array set table {
        difftap.1   0.15
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        difftap.11  0.13
        nwell.1     0.84
        nwell.2a    1.27
        poly.1a     0.15
        poly.2      0.21
        poly.4      0.075
        poly.7      0.25
        poly.8      0.13
        licon.1     0.17
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.7     0.12
        licon.8     0.05
        licon.8a    0.08
        licon.11    0.055
        licon.14    0.19
        licon.9+psdm.5a 0.235
        li.1        0.17
        li.3        0.17
        li.5        0.08
        li.6        0.0561
        ct.1        0.17
        ct.2        0.19
        met1.1      0.14
        met1.2      0.14
        met1.4      0.03
        met1.5      0.06
        met1.6      0.083
        via.1a      0.15
        via.2       0.17
        via.4a      0.055
        via.5a      0.085
        met2.1      0.14
        met2.2      0.14
        met2.4      0.055
        met2.5      0.085
        met2.6      0.0676
        via2.1a     0.20
        via2.2      0.20
        via2.4      0.04
        via2.4a     0.085
        met3.1      0.30
        met3.2      0.30
        met3.4      0.065
        met3.6      0.24
        via3.1      0.20
        via3.2      0.20
        via3.4      0.06
        via3.5      0.09
        met4.1      0.30
        met4.2      0.30
        met4.3      0.065
        met4.4a     0.24
        LU.2        15.0
    }

    # res_high_po resistors
    array set table {
        poly.9          0.48
        licon.1c+li.5   2.16
    }

    # MIM capacitors
    array set table {
        capm.1      1.0
        capm.3      0.14
        capm.4      0.14
    }
}

proc rule {name} {
    if {![info exists ::rules::table($name)]} {
        error "no rule named $name in prims/rules.tcl"
    }
    return $::rules::table($name)
}

# Round a length in um onto the manufacturing grid
proc ongrid {um} {
    set step $::rules::grid
    return [expr {round($um / $step) * $step}]
}

# Round up onto the grid, for sizes that must not fall below a rule
proc ongrid_up {um} {
    set step $::rules::grid
    return [expr {ceil($um / $step - 1e-9) * $step}]
}
