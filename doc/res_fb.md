# res_fb: feedback and bias resistor

The resistor is a serpentine of equal res_high_po segments. Each segment is a straight
body of precision poly (Magic's `xhrpoly`) with a contact head (`xpc`) at each end, and
neighbouring segments are joined on local interconnect, alternately at the top and the
bottom. The ends `a` and `b` are small metal 1 pads just beyond the first and last head,
because an mcon drawn over a head makes Magic lose the resistor from its extraction
without a warning. A p-tap strip runs under the heads and carries the `sub` pin, because
the kit's device has a substrate terminal, which would otherwise extract as an unnamed
substrate node and fail LVS.

The generator is `prims/res_fb.tcl` and the parameters are in `params/res_fb.tcl`. The
netlist has one device per segment, for example
`XR1 a n1 sub sky130_fd_pr__res_high_po_0p69 l=4.185`, which is what Magic extracts.

## Pins

| pin | layer | function |
|---|---|---|
| a | met1 | first end |
| b | met1 | last end |
| sub | met1 | substrate terminal of every segment, on the p-tap strip |

## Parameters

| parameter | default | range | unit |
|---|---|---|---|
| width | 0.69 | 0.35, 0.69, 1.41 or 2.85 | um, the widths that the kit models and extracts |
| length | 4.185 | 0.51 to 50.0 | um per segment, as the model's l |
| segments | 4 | 1 to 16 | |

The model's l runs 0.08 um into each head, so the drawn body is 0.16 um shorter. The
least length is 0.51 um rather than the kit's 0.50 um, because Magic's rules refuse a
drawn body under 0.35 um.

## Variants

Areas come from `signoff run signoff/prims.toml` at commit `b8b8d70` (2026-12-22), where
every variant passed DRC, LVS, extraction and LEF.

| cell | width (um) | length (um) | segments | area (um2) |
|---|---|---|---|---|
| res_fb_default | 0.69 | 4.185 | 4 | 45.1 |
| res_fb_bias | 0.69 | 4.185 | 5 | 56.4 |
| res_fb_small | 0.35 | 0.51 | 1 | 7.4 |
| res_fb_large | 2.85 | 50.0 | 16 | 2939.6 |
| res_fb_narrow | 0.35 | 50.0 | 16 | 758.1 |
| res_fb_odd | 1.41 | 0.51 | 3 | 32.4 |

The default is the driver's 10 k feedback resistor and `bias` its 12.5 k bias resistor.

## Resistance

The bench `benches/resistor.sp` puts vdd across the default resistor and prints its
resistance.

| corner | extracted (ohm) | schematic (ohm) |
|---|---|---|
| tt, 1.8 V, 27 C | 10476 | 9987 |
| ss_rc_high, 1.62 V, 85 C | 11978 | 11488 |
| ff_rc_low, 1.98 V, -40 C | 8966 | 8477 |

The extracted figures come from the sign-off run above and the schematic figures from
`signoff sim signoff/prims.toml resistor --schematic` at the same commit. The extraction
reads about 490 ohm (5 %) high, because Magic adds wiring resistance on the head contacts
(82 ohm at each pin end and 108 ohm at each join) while the kit's model already contains
the heads. The schematic figure is the better estimate of the silicon.

The test `resistance_by_hand` in `tests/res_fb.tcl` reads the drawn bodies from the built
layout and counts 325 ohm per square (the kit's typical sheet value) over 6.065 squares a
segment, plus 194.8 ohm for each head, which gives 9443 ohm against 9987 ohm from the
bench on the schematic. The test allows 10 %.

Signoff's LVS merges series resistors, so it would pass a schematic of three longer
segments against four drawn ones. The test `segments_match_extraction` checks the chain
of segments from `a` to `b` in Magic's extraction against the netlist.
