# mirror: interdigitated current mirror

The mirror is one row of nfet or pfet fingers. Reference and output fingers are
interleaved in the same mirror-symmetric order as the inverter pair, so both devices
share their centroid, and a dummy finger at each row end has its gate and outer side on
the source. All fingers share one gate strap. Sources run down on metal 1 to the source
bus and the tap strip below it, and each drain column steps up to metal 2 and rises over
the gate strap to the `ref` or `out` bus on metal 3. The row is drawn by the same
procedures as the rows of `inv_cc` (`prims/row.tcl`).

The `g` pin is separate from `ref`, so the reference can be diode-connected at the next
level up or driven through a bias resistor, as the driver's pfet mirror is.

The generator is `prims/mirror.tcl` and the parameters are in `params/mirror.tcl`.

## Pins

| pin | layer | function |
|---|---|---|
| ref | met3 | reference drain, on the bus nearer the row |
| out | met3 | output drain, on the farther bus |
| g | met1 | common gate, on the gate strap |
| s | met1 | common source, on the bus below the row |
| b | met1 | body, on the tap strip |

## Parameters

| parameter | default | range | unit |
|---|---|---|---|
| type | pfet | nfet, pfet | |
| width | 3.0 | 0.42 to 5.0 | um per finger |
| length | 0.15 | 0.15 to 1.0 | um |
| unit | 1 | 1 to 4 | finger pairs of the reference |
| ratio | 4 | 1 to 16 | output fingers per reference finger |
| bus | 0.5 | 0.4 to 2.0 | um, source and drain buses |

The default is `XREF ref g s b sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2` and
`XOUT out g s b sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=8`, with two dummies of one
finger. The reference matches the 6 um mirror reference of the sizing pick.

## Variants

Areas come from `signoff run signoff/prims.toml` at commit `28bd143` (2026-12-22), where
every variant passed DRC, LVS, extraction and LEF.

| cell | type | W per finger (um) | L (um) | unit | ratio | bus (um) | area (um2) |
|---|---|---|---|---|---|---|---|
| mirror_default | pfet | 3.0 | 0.15 | 1 | 4 | 0.5 | 34.7 |
| mirror_nsmall | nfet | 0.42 | 0.15 | 1 | 1 | 0.4 | 9.9 |
| mirror_large | pfet | 5.0 | 1.0 | 4 | 16 | 2.0 | 2211.7 |
| mirror_nodd | nfet | 1.0 | 0.5 | 3 | 5 | 0.5 | 117.6 |
| mirror_pone | pfet | 0.42 | 0.15 | 1 | 1 | 0.5 | 11.4 |

## Ratio error

The bench `benches/mirror.sp` feeds 100 uA into the diode-connected reference of the
default mirror and holds the output at vdd/2. It prints the output current against four
times the reference, in percent.

| corner | extracted (%) | schematic (%) |
|---|---|---|
| tt, 1.8 V, 27 C | -5.17 | -5.33 |
| ss_rc_high, 1.62 V, 85 C | -7.29 | -7.05 |
| ff_rc_low, 1.98 V, -40 C | -1.02 | -1.53 |

The extracted figures come from the sign-off run above and the schematic figures from
`signoff sim signoff/prims.toml mirror --schematic` at the same commit. Almost all of
the error is the difference of the two drain voltages at L = 0.15 um. The reference sits
at its gate-source voltage, which is above vdd/2 at this current, so the output fet has
less drain voltage and carries less current. The test `mirror_error_by_hand` takes the
output fet's gds and both drain voltages from the operating point and expects
gds (Vds,out - Vds,ref) / Id,out, which gives -5.73 % against -5.33 % simulated. A
designer who needs a better ratio should use a longer L or hold the output near the
reference's voltage.
