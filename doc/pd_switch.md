# pd_switch: series power-down switch

The switch is a single nfet or pfet split into gate fingers over one diffusion strip.
Sources and drains alternate from the left, starting with a source. Every source and
drain column is contacted over its full height and rises on metal 1. Sources run down to
a source bus below the fingers and drains up to a drain bus above them, so the two buses
never cross. The gate fingers join in a poly bus above the diffusion, strapped by local
interconnect, and the gate pin is a metal 1 pad over the first source column. A tap strip
(p-tap for an nfet, n-tap inside the n-well for a pfet) runs under the whole device and
carries the body pin on metal 1.

The generator is `prims/pd_switch.tcl` and the parameters are in `params/pd_switch.tcl`.

## Pins

| pin | layer | function |
|---|---|---|
| d | met1 | drain bus, along the top |
| g | met1 | gate pad, top left |
| s | met1 | source bus, along the bottom |
| b | met1 | body, on the tap strip |

## Parameters

| parameter | default | range | unit |
|---|---|---|---|
| type | nfet | nfet, pfet | |
| width | 2.0 | 0.42 to 5.0 | um per finger |
| length | 0.15 | 0.15 to 1.0 | um |
| fingers | 8 | 1 to 32 | |
| bus | 0.5 | 0.3 to 2.0 | um, source and drain bus width |

The netlist gives W as the total width over all fingers, with nf beside it. For example
`pd_switch_large` is `sky130_fd_pr__nfet_01v8 W=160 L=1 nf=32`.

## Variants

Areas are those of `signoff run signoff/prims.toml` in the CI budget run (commit
`a55a52c`, 2026-12-22), where every variant passed DRC, LVS, extraction and LEF.

| cell | type | W x fingers (um) | L (um) | bus (um) | area (um2) |
|---|---|---|---|---|---|
| pd_switch_default | nfet | 2.0 x 8 | 0.15 | 0.5 | 17.1 |
| pd_switch_small | nfet | 0.42 x 1 | 0.15 | 0.3 | 2.2 |
| pd_switch_large | nfet | 5.0 x 32 | 1.0 | 2.0 | 427.2 |
| pd_switch_odd | nfet | 1.0 x 3 | 0.5 | 0.5 | 9.5 |
| pd_switch_pdefault | pfet | 4.0 x 4 | 0.15 | 0.5 | 15.1 |
| pd_switch_psmall | pfet | 0.42 x 1 | 1.0 | 0.3 | 4.6 |
| pd_switch_plarge | pfet | 5.0 x 32 | 0.15 | 2.0 | 149.5 |

## On-resistance

The bench `benches/switch.sp` holds the default nfet's gate at vdd and puts 50 mV across
it. The extracted figures come from the same sign-off run, with resistance and
capacitance extracted. The schematic figures come from
`signoff sim signoff/prims.toml switch --schematic` at the same commit.

| corner | extracted (ohm) | schematic (ohm) |
|---|---|---|
| tt, 1.8 V, 27 C | 70.3 | 50.6 |
| ss_rc_high, 1.62 V, 85 C | 94.6 | 74.3 |
| ff_rc_low, 1.98 V, -40 C | 53.4 | 33.8 |

About 20 ohm of the extracted figure is wiring. The extracted netlist puts about 78 ohm
between each column's metal and its finger, which is of the order of the resistance of
the column's local interconnect along its length. The mcons along the column carry the
current up to metal 1 over its full height, so this part of the figure is likely
pessimistic.

A designer placing the switch in series with a gain stage should use the extracted
figure, because it is the one the driver's sign-off will see.
