# Tests of the primitives' parameters, netlists and benches, run by `make test`

source [file join [file dirname [info script]] harness.tcl]
source prims/params.tcl
source prims/netlist.tcl

set misses {}

# Bad parameters

case unknown_parameter {
    refused tests/cases/pd_switch_unknown.tcl unknown {widht}
}
case width_below_range {
    refused tests/cases/pd_switch_narrow.tcl narrow {width 0.41}
}
case width_above_range {
    refused tests/cases/pd_switch_wide.tcl wide {width 5.01}
}
case length_below_range {
    refused tests/cases/pd_switch_short.tcl short {length 0.14}
}
case length_above_range {
    refused tests/cases/pd_switch_long.tcl long {length 1.01}
}
case fingers_below_range {
    refused tests/cases/pd_switch_nofinger.tcl nofinger {fingers}
}
case fingers_above_range {
    refused tests/cases/pd_switch_many.tcl many {fingers 33}
}
case fingers_not_whole {
    refused tests/cases/pd_switch_half.tcl half {fingers 2.5}
}
case bus_below_range {
    refused tests/cases/pd_switch_thinbus.tcl thinbus {bus 0.29}
}
case bus_above_range {
    refused tests/cases/pd_switch_widebus.tcl widebus {bus 2.01}
}
case type_not_a_choice {
    refused tests/cases/pd_switch_xfet.tcl xfet {type xfet}
}
case missing_parameter_file {
    refused tests/cases/pd_switch_absent.tcl absent {"not found"}
}
case garbled_parameter_file {
    refused tests/cases/pd_switch_garbled.tcl garbled {garbled "line 4"}
}
case missing_base_file {
    refused tests/cases/pd_switch_nobase.tcl nobase {tests/cases/pd_switch_nosuch.tcl "not found"}
}
case extends_after_declarations {
    refused tests/cases/pd_switch_late.tcl late {extends}
}
case pin_on_other_layer {
    refused tests/cases/pd_switch_pinlayer.tcl pinlayer {"pin d" "declared on met1"}
}
case declared_pin_not_drawn {
    refused tests/cases/pd_switch_pinextra.tcl pinextra {"pin x" "not drawn"}
}
case drawn_pin_not_declared {
    refused tests/cases/pd_switch_pinundeclared.tcl pinundeclared {"pin b" "not declared"}
}
case missing_kit {
    refused tests/cases/pd_switch_kit.tcl kit {nokit} {PDK=nokit}
}

foreach {name variant words} {
    width_n_below_range    nnarrow {width_n 0.41}
    width_n_above_range    nwide   {width_n 5.01}
    width_p_below_range    pnarrow {width_p 0.41}
    width_p_above_range    pwide   {width_p 5.01}
    length_below_range     short   {length 0.14}
    length_above_range     long    {length 1.01}
    pairs_a_below_range    nopaira {pairs_a "is 0"}
    pairs_a_above_range    manya   {pairs_a 17}
    pairs_b_below_range    nopairb {pairs_b "is 0"}
    pairs_b_above_range    manyb   {pairs_b 17}
    bus_below_range        thinbus {bus 0.39}
    bus_above_range        widebus {bus 2.01}
    pairs_not_whole        half    {pairs_a 2.5}
    unknown_parameter      unknown {pairs}
} {
    case inv_cc_$name [list refused tests/cases/inv_cc_$variant.tcl $variant $words]
}
foreach {name variant words} {
    width_below_range      narrow    {width 0.41}
    width_above_range      wide      {width 5.01}
    length_below_range     short     {length 0.14}
    length_above_range     long      {length 1.01}
    unit_below_range       nounit    {unit "is 0"}
    unit_above_range       manyunit  {unit 5}
    ratio_below_range      noratio   {ratio "is 0"}
    ratio_above_range      manyratio {ratio 17}
    bus_below_range        thinbus   {bus 0.39}
    bus_above_range        widebus   {bus 2.01}
    ratio_not_whole        half      {ratio 2.5}
    type_not_a_choice      xfet      {type xfet}
    unknown_parameter      unknown   {units}
} {
    case mirror_$name [list refused tests/cases/mirror_$variant.tcl $variant $words]
}
case mirror_missing_kit {
    refused tests/cases/mirror_kit.tcl kit {nokit} {PDK=nokit}
}
foreach primitive {ring_ptap ring_nwell} {
    foreach {name variant words} {
        inner_width_below_range   narrow  {inner_width 0.49}
        inner_width_above_range   broad   {inner_width 60.01}
        inner_height_below_range  low     {inner_height 0.49}
        inner_height_above_range  high    {inner_height 60.01}
        width_below_range         thin    {width 0.28}
        width_above_range         thick   {width 2.01}
        unknown_parameter         unknown {height}
    } {
        case ${primitive}_$name [list refused tests/cases/${primitive}_$variant.tcl $variant $words]
    }
    case ${primitive}_missing_kit [list refused tests/cases/${primitive}_kit.tcl kit {nokit} {PDK=nokit}]
}
case inv_cc_missing_kit {
    refused tests/cases/inv_cc_kit.tcl kit {nokit} {PDK=nokit}
}

# Netlists

case netlist_total_width {
    set spec [params::read params/pd_switch.tcl]
    set text [netlist::text $spec large]
    expect {[string first "sky130_fd_pr__nfet_01v8 W=160 L=1 nf=32" $text] >= 0} "large: $text"
    set text [netlist::text $spec psmall]
    expect {[string first "sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1" $text] >= 0} "psmall: $text"
    expect {[string first " m=" $text] < 0} "psmall carries m=: $text"
}

case netlist_inv_cc {
    set spec [params::read params/inv_cc.tcl]
    set text [netlist::text $spec default]
    foreach line {
        "XMNA outa ina_n sn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20"
        "XMPB outb inb_p sp vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=20"
        "XDN2 sn sn sn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1"
        "XDP1 sp sp sp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1"
    } {
        expect {[string first $line $text] >= 0} "default lacks '$line': $text"
    }
    expect {[string first " m=" $text] < 0} "default carries m=: $text"

    # both pair counts odd: A owns the end columns beside the dummies
    set text [netlist::text $spec oddskew]
    foreach line {
        "XMNA outa ina_n sn vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=6"
        "XMPB outb inb_p sp vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2"
        "XDN1 outa sn sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1"
        "XDP2 outa sp sp vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1"
    } {
        expect {[string first $line $text] >= 0} "oddskew lacks '$line': $text"
    }
}

case netlist_mirror {
    set spec [params::read params/mirror.tcl]
    set text [netlist::text $spec default]
    foreach line {
        "XREF ref g s b sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2"
        "XOUT out g s b sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=8"
        "XD1 s s s b sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1"
    } {
        expect {[string first $line $text] >= 0} "default lacks '$line': $text"
    }
    set text [netlist::text $spec nodd]
    foreach line {
        "XOUT out g s b sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=30"
        "XD2 ref s s b sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1"
    } {
        expect {[string first $line $text] >= 0} "nodd lacks '$line': $text"
    }
}

# Finger order of inv_cc over the whole range of pair counts: A and B share
# their centroid, every drain sits between fingers of one inverter, and the
# finger counts are those of the netlist

case inv_cc_order_common_centroid {
    namespace eval ::draw {}
    source prims/row.tcl
    for {set pairs_a 1} {$pairs_a <= 16} {incr pairs_a} {
        for {set pairs_b 1} {$pairs_b <= 16} {incr pairs_b} {
            set fingers [row::order $pairs_a $pairs_b]
            set where "$pairs_a and $pairs_b pairs: [join $fingers {}]"
            expect {[lsearch -all $fingers a] ne "" && [llength [lsearch -all $fingers a]] == 2 * $pairs_a} "A count, $where"
            expect {[llength [lsearch -all $fingers b]] == 2 * $pairs_b} "B count, $where"
            expect {$fingers eq [lreverse $fingers]} "not mirror-symmetric, $where"
            set sum(a) 0.0
            set sum(b) 0.0
            set index 0
            foreach side $fingers {
                set sum($side) [expr {$sum($side) + $index}]
                incr index
            }
            expect {abs($sum(a) / (2 * $pairs_a) - $sum(b) / (2 * $pairs_b)) < 1e-9} "centroids differ, $where"
            set first [expr {$pairs_a % 2 && $pairs_b % 2 ? 2 : 1}]
            for {set column $first} {$column < [llength $fingers]} {incr column 2} {
                set pair [lrange $fingers [expr {$column - 1}] $column]
                expect {[lindex $pair 0] eq [lindex $pair 1]} "drain column $column between [join $pair { and }], $where"
            }
        }
    }
}

# Benches, each run once on a stand-in cell whose answer is known

case switch_bench_on_resistor {
    set stand_in ".subckt pd_switch_default d g s b\nR1 d s 47\nR2 g b 1meg\n.ends"
    set output [bench_on benches/switch.sp $stand_in ".param vdd=1.8"]
    set value [printed $output ron_ohm]
    expect {abs($value - 47.0) < 0.01} "ron_ohm is $value for a 47 ohm stand-in"
}

# Stand-in gates of 25 ohm and 100 fF (nfet) and 40 ohm and 200 fF (pfet), so
# that swapped cells or a lost sign show

case gate_bench_on_stand_in {
    set stand_in [join {
        ".subckt pd_switch_gain d g s b"
        "R1 g x 25"
        "C1 x s 100f"
        "R2 d b 1meg"
        ".ends"
        ".subckt pd_switch_pgain d g s b"
        "R1 g x 40"
        "C1 x s 200f"
        "R2 d b 1meg"
        ".ends"} \n]
    set output [bench_on benches/gate.sp $stand_in ".param vdd=1.8"]
    foreach {name expected} {rg_n_ohm 25 cg_n_ff 100 rg_p_ohm 40 cg_p_ff 200} {
        set value [printed $output $name]
        expect {abs($value - $expected) < 0.01 * $expected} "$name is $value for a stand-in of $expected"
    }
}

# Stand-in inverters of gain 4 and 2, each way round: the difference is
# 6.02 dB either way, and gain_db is always inverter A's

proc inverter_stand_in {gain_a gain_b} {
    return [join [list \
        ".subckt inv_cc_default ina_n ina_p outa inb_n inb_p outb sn sp vss vdd" \
        "Ea outa 0 ina_n 0 -$gain_a" \
        "Eb outb 0 inb_n 0 -$gain_b" \
        "Rp ina_p inb_p 1meg" \
        "Rs sn sp 1meg" \
        "Rb vss vdd 1meg" \
        ".ends"] \n]
}

case inverter_bench_on_stand_in {
    foreach {gain_a gain_b} {4 2 2 4} {
        set output [bench_on benches/inverter.sp [inverter_stand_in $gain_a $gain_b] ".param vdd=1.8"]
        set expected [expr {20 * log10($gain_a)}]
        expect {abs([printed $output gain_db] - $expected) < 0.01} "gain_db for A of $gain_a: $output"
        expect {abs([printed $output gain_diff_db] - 6.0206) < 0.01} "gain_diff_db for $gain_a and $gain_b: $output"
    }
}

# Inverter A of the default inv_cc on the kit's typical models, against the
# gain from its own operating point

case inverter_gain_by_hand {
    set folder build/tests/inverter_gain_by_hand
    file mkdir $folder
    set netlist [file normalize [netlist::write [params::read params/inv_cc.tcl] default $folder]]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice sky130.lib.spice]
    expect {[file exists $models]} "no models at $models"

    set devices {
        n m.xdut.xmna.msky130_fd_pr__nfet_01v8
        p m.xdut.xmpa.msky130_fd_pr__pfet_01v8
    }
    set quantities {gm gds capbd cgdo}
    set names {}
    set control {.control}
    foreach {row device} $devices {
        foreach quantity $quantities {
            lappend names ${quantity}_$row
            lappend control "let ${quantity}_$row = @$device\[$quantity\]"
        }
    }
    lappend control "print $names" .endc
    set parameters ".lib $models tt\n.param vdd=1.8\n.temp 27"
    set output [bench_on benches/inverter.sp ".include $netlist" $parameters [join $control \n]]
    foreach vector $names {
        set point($vector) [printed $output $vector]
    }
    set simulated [printed $output gain_db]

    # Cout is the load and, of both fets, the drain junction (capbd) and the
    # gate-drain overlap (cgdo); the gain is taken against v(ina), so the
    # overlap loads the output. The intrinsic drain terms are left out.
    set omega [expr {2 * acos(-1) * 1.4e9}]
    set cout [expr {0.25e-12 + $point(capbd_n) + $point(capbd_p) + $point(cgdo_n) + $point(cgdo_p)}]
    set gm [expr {$point(gm_n) + $point(gm_p)}]
    set conductance [expr {$point(gds_n) + $point(gds_p) + 1 / 10e3}]
    set hand [expr {20 * log10($gm / hypot($conductance, $omega * $cout))}]
    expect {abs($hand - $simulated) <= 1.0} \
        "gain of A by hand [format %.2f $hand] dB, simulated [format %.2f $simulated] dB (gm $gm S, gds+1/Rf $conductance S, Cout $cout F)"
}

# The mirror bench on a stand-in that gives out 3.8 times the reference, and
# on the default mirror's schematic against the error expected from the
# output fet's own conductance and the drain voltages of the two fets

case mirror_bench_on_stand_in {
    set stand_in ".subckt mirror_default ref out g s b\nVsense s sense 0\nRref sense ref 1k\nFout s out Vsense 3.8\n.ends"
    set output [bench_on benches/mirror.sp $stand_in ".param vdd=1.8"]
    set value [printed $output ratio_error_pct]
    expect {abs($value + 5.0) < 0.01} "ratio_error_pct is $value for a ratio of 3.8 against 4"
}

case mirror_error_by_hand {
    set folder build/tests/mirror_error_by_hand
    file mkdir $folder
    set netlist [file normalize [netlist::write [params::read params/mirror.tcl] default $folder]]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set control {.control op}
    foreach device {xref xout} {
        foreach quantity {id gds vds} {
            lappend control "let ${quantity}_$device = @m.xdut.$device.msky130_fd_pr__pfet_01v8\[$quantity\]" \
                "print ${quantity}_$device"
        }
    }
    lappend control .endc
    set output [bench_on benches/mirror.sp ".include $netlist" ".lib $models tt\n.param vdd=1.8\n.temp 27" [join $control \n]]
    set simulated [printed $output ratio_error_pct]
    foreach name {id_xout gds_xout vds_xout vds_xref} {
        set point($name) [printed $output $name]
    }
    set hand [expr {100 * $point(gds_xout) * ($point(vds_xout) - $point(vds_xref)) / $point(id_xout)}]
    expect {abs($hand - $simulated) <= 1.5} \
        "ratio error by hand [format %.2f $hand] %, simulated [format %.2f $simulated] %"
    puts "      ratio error by hand [format %.2f $hand] %, simulated [format %.2f $simulated] %"
}

# The sign-off configuration lists exactly the variants of the parameter files

case signoff_lists_every_variant {
    set variants {}
    foreach file [lsort [glob params/*.tcl]] {
        set spec [params::read $file]
        foreach variant [dict keys [dict get $spec variants]] {
            lappend variants [params::cell_name $spec $variant]
        }
    }
    set channel [open signoff/prims.toml]
    set text [read $channel]
    close $channel
    expect {[regexp {cells\s*=\s*\[([^\]]*)\]} $text -> listed]} "signoff/prims.toml has no cells list"
    set listed [regexp -all -inline {[a-z0-9_]+} $listed]
    expect {[lsort $listed] eq [lsort $variants]} "listed: [lsort $listed], variants: [lsort $variants]"
}

run_cases $misses
