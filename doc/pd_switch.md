# pd_switch: series power-down switch

The switch is a single nfet or pfet split into gate fingers over one diffusion strip.
Sources and drains alternate from the left, starting with a source. Every source and
drain column is contacted over its full height. Sources run down on metal 1 to a source
bus below the fingers. Drains step up to metal 2 through via1 along the whole column and
rise over the gate strap to a drain bus on metal 2, so no bus crosses another on its own
layer. The gate fingers end in one poly bar above the diffusion, contacted along its
whole length and strapped on metal 1 over a full row of mcon (`draw::gate_strap`, which
`inv_cc` uses too). A tap strip (p-tap for an nfet, n-tap inside the n-well for a pfet)
runs under the whole device and carries the body pin on metal 1.

The same generator draws the driver's gain devices (`gain` and `pgain`), the series
switches and the hold switch.

The generator is `prims/pd_switch.tcl` and the parameters are in `params/pd_switch.tcl`.

## Pins

| pin | layer | function |
|---|---|---|
| d | met2 | drain bus, along the top |
| g | met1 | gate strap, over the whole row of fingers |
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

Areas are those of `signoff run signoff/prims.toml` at commit `b8071c2` (2026-12-22),
where every variant passed DRC, LVS, extraction and LEF.

| cell | type | W x fingers (um) | L (um) | bus (um) | area (um2) |
|---|---|---|---|---|---|
| pd_switch_default | nfet | 2.0 x 8 | 0.15 | 0.5 | 16.3 |
| pd_switch_small | nfet | 0.42 x 1 | 0.15 | 0.3 | 2.1 |
| pd_switch_large | nfet | 5.0 x 32 | 1.0 | 2.0 | 418.9 |
| pd_switch_odd | nfet | 1.0 x 3 | 0.5 | 0.5 | 8.9 |
| pd_switch_pdefault | pfet | 4.0 x 4 | 0.15 | 0.5 | 14.6 |
| pd_switch_psmall | pfet | 0.42 x 1 | 1.0 | 0.3 | 4.2 |
| pd_switch_plarge | pfet | 5.0 x 32 | 0.15 | 2.0 | 146.6 |
| pd_switch_gain | nfet | 2.0 x 20 | 0.15 | 0.5 | 37.4 |
| pd_switch_pgain | pfet | 4.0 x 20 | 0.15 | 0.5 | 57.1 |

## On-resistance

The bench `benches/switch.sp` holds the default nfet's gate at vdd and puts 50 mV across
it. The extracted figures come from the sign-off run above, with resistance and
capacitance extracted. The schematic figures come from
`signoff sim signoff/prims.toml switch --schematic` at the same commit.

| corner | extracted (ohm) | schematic (ohm) |
|---|---|---|
| tt, 1.8 V, 27 C | 70.5 | 50.6 |
| ss_rc_high, 1.62 V, 85 C | 94.8 | 74.3 |
| ff_rc_low, 1.98 V, -40 C | 53.6 | 33.8 |

The 19.9 ohm between the extracted and the schematic figure at tt is almost all contact
resistance. In the extracted netlist each column's metal node connects to each finger
beside it through 77 to 79 ohm, and the two fingers that share a column are joined by
18.8 ohm. That is the delta which ext2spice makes from a star: the column's contact of
about 34 ohm (six licon cuts of 185 ohm on n+ diffusion in a 1.92 um column, so 31 ohm,
plus the mcon row) and about 8 ohm of diffusion to each finger. The star-to-delta step
therefore counts the shared contact once for each finger beside it (2 x 34 + 8 = 77
ohm). Eight fingers at 78 ohm give 9.8 ohm at the drain and as much at the source, which
is the 19.9 ohm. Local interconnect along the column adds little, because the mcon row
covers the column's full height, and the figure is not pessimistic. Only more width
lowers it.

A designer placing the switch in series with a gain stage should use the extracted
figure, because it is the one the driver's sign-off will see.

## Gate resistance

The bench `benches/gate.sp` takes the real part of the gate's input impedance at
1.4 GHz of `pd_switch_gain` and `pd_switch_pgain`, with gate and drain at 0.9 V, the
source at vss (vdd for the pfet), and drain and source at AC ground. It also prints the
gate capacitance. Two rows of our own in `signoff/prims.toml` hold the resistance to at
most 30 ohm for the nfet and 50 ohm for the pfet at every corner, which is at least as
good as the kit's own device generator gives for the same devices.

| corner | nfet Rg (ohm) | nfet Cg (fF) | pfet Rg (ohm) | pfet Cg (fF) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 27.9 | 54.5 | 44.0 | 90.4 |
| ss_rc_high, 1.62 V, 85 C | 27.9 | 53.7 | 43.9 | 83.2 |
| ff_rc_low, 1.98 V, -40 C | 27.9 | 55.4 | 44.1 | 92.9 |

The figures come from the sign-off run above. On the schematic the model gives 1.2 ohm
(nfet) and 2.5 ohm (pfet) at tt, because it has no gate resistance of its own. The
extraction runs once at typical values, so the resistance hardly moves between corners.

A hand estimate from the drawn geometry and the sheet values of the kit's Magic
extraction section comes close.

| part | nfet, 2 um x 20 | pfet, 4 um x 20 |
|---|---|---|
| poly from the bar to the middle of a finger, 48.2 ohm per square | 8.0 squares, 387 ohm a finger, 19.3 ohm for 20 | 14.8 squares, 715 ohm a finger, 35.7 ohm for 20 |
| poly contacts along the bar, 152 ohm a cut, 24 cuts | 6.3 ohm | 6.3 ohm |
| mcon row and metal 1 strap (8.4 um by 0.23 um, 0.125 ohm per square) | 0.8 to 1.9 ohm | 0.8 to 1.9 ohm |
| channel, as the model gives it on the schematic | 1.2 ohm | 2.5 ohm |
| estimate | 27.6 to 28.7 ohm | 45.3 to 46.4 ohm |
| extracted at tt | 27.9 ohm | 44.0 ohm |

The strap's share is a range, because a strap fed at one end counts a third of its
length and one fed in its middle a twelfth. The nfet's extracted figure lies inside its
estimate, and the pfet's lies 1.3 ohm (3 %) below it.

## Before and after the gate strap

Until commit `5626e59` the gate bus was local interconnect over the poly, fed from one
end through a metal 1 pad over the first column, and the drain bus was on metal 1 above
it. Each finger pitch along that bus added about 32 ohm of gate resistance. The figures
before are from the CI run at `5626e59` (area and on-resistance), and from
`signoff sim signoff/prims.toml gate` on that generator with the `gain` and `pgain`
variants added. The figures after are from the sign-off run at `b8071c2`.

| figure | before | after |
|---|---|---|
| default on-resistance at tt, extracted | 70.33 ohm | 70.47 ohm (+0.2 %) |
| default area | 17.09 um2 | 16.30 um2 (-4.7 %) |
| gain (nfet 2 um x 20) gate resistance at tt | 209.4 ohm | 27.9 ohm |
| pgain (pfet 4 um x 20) gate resistance at tt | 225.6 ohm | 44.0 ohm |
| gain area | 39.26 um2 | 37.43 um2 |
| pgain area | 58.97 um2 | 57.12 um2 |
