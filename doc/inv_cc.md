# inv_cc: common-centroid inverter pair

The cell holds two matched inverters, A and B. Their fingers are interleaved in one nfet
row and one pfet row, in an order that is mirror-symmetric about the row centre, so that
A and B share their centroid and a linear gradient across the row moves both alike. A
dummy finger at each row end, with its gate and outer side on the row's source, gives the
outermost active fingers the same neighbourhood as the inner ones. In the driver,
inverter A is the gain stage and B is its twin.

Each inverter has its own nfet gate and pfet gate, so that the two gates can be biased
apart, and the nfets and pfets of both inverters have their sources on the pins `sn` and
`sp`, so that a series switch can sit between a row and its supply.

The generator is `prims/inv_cc.tcl` and the parameters are in `params/inv_cc.tcl`.

## Floorplan

From bottom to top the cell holds the p-tap strip, the `sn` bus, the nfet row, the nfet
gate straps, the `outa` and `outb` buses, the pfet gate straps, the pfet row, the `sp`
bus and the n-tap strip inside the n-well.

Fingers come in pairs around a shared drain column, and the column between two pairs is
always a source, so neighbouring fingers of A and B never share a drain. Source columns
run down on metal 1 to their bus. Every drain column steps up to metal 2 at the top of
the diffusion, and one metal 2 strip runs from the nfet row to the pfet row at the same
x, so each column also joins the nfet and pfet drains of its inverter. The strip drops
through via2 onto its inverter's bus on metal 3.

Each row has two gate straps, one per inverter. The inverter whose straps lie nearer the
fingers has its fingers stopped there, and the other inverter's fingers run on under it
to the farther strap. A strap is a poly bar over each run of fingers, contacted along
its length and joined by local interconnect, with metal 1 over an mcon row along the
whole strap. Near and far swap between the rows (A is near in the nfet row, B in the
pfet row), and `outa` is the bus nearer the nfet row, so each inverter has one short and
one long gate path, and one short and one long drain path.

The order of the pairs is spread as evenly as the counts allow, for example
`aabbaabb...bbaabbaa` for ten pairs each. When both pair counts are odd, no
mirror-symmetric order of whole pairs exists. Inverter A then takes the two end fingers,
each with a drain column of its own next to a dummy, and the dummies' inner side is on
`outa`. At short L the finger pitch is then widened (by 20 nm at L = 0.15 um), so that
the end finger's contact bar keeps its poly spacing.

## Pins

| pin | layer | function |
|---|---|---|
| ina_n, inb_n | met1 | nfet gates of A and B, on the nfet gate straps |
| ina_p, inb_p | met1 | pfet gates of A and B, on the pfet gate straps |
| outa, outb | met3 | outputs, on the buses between the rows |
| sn | met1 | nfet sources of both inverters, on the bus below the nfet row |
| sp | met1 | pfet sources of both inverters, on the bus above the pfet row |
| vss | met1 | nfet body, on the p-tap strip |
| vdd | met1 | pfet body, on the n-tap strip |

Nothing else lies on metal 1 between a gate strap's ends and the cell's left and right
edges, so the driver can reach every gate from either side.

## Parameters

| parameter | default | range | unit |
|---|---|---|---|
| width_n | 2.0 | 0.42 to 5.0 | um per nfet finger |
| width_p | 4.0 | 0.42 to 5.0 | um per pfet finger |
| length | 0.15 | 0.15 to 1.0 | um, both rows |
| pairs_a | 10 | 1 to 16 | finger pairs of A in each row |
| pairs_b | 10 | 1 to 16 | finger pairs of B in each row |
| bus | 0.5 | 0.4 to 2.0 | um, source and output buses |

The netlist from `prims/netlist.tcl` gives each inverter's nfet and pfet as one device
with W over all its fingers and nf beside it, and each dummy as a device of one finger.
The default variant is
`XMNA outa ina_n sn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20` and
`XMPA outa ina_p sp vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=20` for inverter A, and
the same for B.

## Variants

Areas come from `signoff run signoff/prims.toml` in the CI run at commit `c2a184e`
(2026-12-22), where every variant passed DRC, LVS, extraction and LEF.

| cell | W n / p (um) | L (um) | pairs A / B | bus (um) | area (um2) |
|---|---|---|---|---|---|
| inv_cc_default | 2.0 / 4.0 | 0.15 | 10 / 10 | 0.5 | 211.6 |
| inv_cc_small | 0.42 / 0.42 | 0.15 | 1 / 1 | 0.4 | 19.4 |
| inv_cc_large | 5.0 / 5.0 | 1.0 | 16 / 16 | 2.0 | 1814.1 |
| inv_cc_skewed | 1.0 / 2.0 | 0.5 | 4 / 2 | 0.5 | 96.1 |
| inv_cc_oddskew | 0.42 / 5.0 | 0.15 | 3 / 1 | 0.4 | 53.5 |

## Gain and match

The bench `benches/inverter.sp` ties each inverter's two gates, self-biases it with 10 k
from output to input, loads it with 0.25 pF and drives it through a 1 uF coupling
capacitor at 1.4 GHz. It prints the gain of A (`gain_db`), the gain of B and their
difference `gain_diff_db`, which the locked row `inverter_match` holds to 0.2 dB.

The extracted figures come from the same sign-off run, with resistance and capacitance
extracted. The schematic figures come from
`signoff sim signoff/prims.toml inverter --schematic` at the same commit.

| corner | gain A, extracted (dB) | gain B, extracted (dB) | difference (dB) | gain A, schematic (dB) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 13.78 | 13.77 | 0.013 | 15.39 |
| ss_rc_high, 1.62 V, 85 C | 9.52 | 9.52 | 0.005 | 11.40 |
| ff_rc_low, 1.98 V, -40 C | 15.76 | 15.75 | 0.016 | 16.85 |

The match has more than ten times the margin that the row asks for. The layout costs
1.6 dB at tt against the schematic. Extraction finds 108 fF of wiring capacitance in the
whole cell.

The test `inverter_gain_by_hand` checks the bench against a hand calculation from A's
operating point on the kit's typical models. It takes gm and gds of both fets and adds to
the 0.25 pF load their drain junction and gate-drain overlap capacitances, 283 fF in all.
Then (gmn + gmp) / abs(gdsn + gdsp + 1/Rf + j w Cout) gives 15.43 dB, against 15.44 dB
from the bench on the same models. The test allows 1 dB.
