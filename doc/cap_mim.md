# cap_mim: MIM coupling capacitor

The capacitor is one cap_mim_m3_1 plate. The bottom plate is metal 3, 0.14 um larger
than the plate on every side, and the top plate is reached from metal 4 through one
array of MIM contacts 0.08 um inside the plate's edge. The driver uses it as the 1 pF
coupling capacitor in front of each gain gate.

The generator is `prims/cap_mim.tcl` and the parameters are in `params/cap_mim.tcl`. The
netlist is one device, for example
`XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=22 l=22`, with the top plate as the model's
first terminal, as Magic extracts it.

## Pins

| pin | layer | function |
|---|---|---|
| top | met4 | top plate |
| bot | met3 | bottom plate, labelled on the strip beside the plate |

## Parameters

| parameter | default | range | unit |
|---|---|---|---|
| width | 22.0 | 1.0 to 30.0 | um, along x |
| length | 22.0 | 1.0 to 30.0 | um, along y |

The least plate is the kit's least MIM width. The kit's rules leave the aspect-ratio
limit blank and neither DRC deck checks it, so the `narrow` variant keeps to 20 to 1.

## Variants

Areas come from `signoff run signoff/prims.toml` at commit `b8b8d70` (2026-12-22), where
every variant passed DRC, LVS, extraction and LEF.

| cell | width x length (um) | area (um2) |
|---|---|---|
| cap_mim_default | 22 x 22 | 496.4 |
| cap_mim_least | 1 x 1 | 1.6 |
| cap_mim_largest | 30 x 30 | 916.9 |
| cap_mim_narrow | 1.5 x 30 | 53.9 |
| cap_mim_wide | 30 x 8 | 250.7 |

Metal density is not checked on the primitives. With density checks turned on in a
private run, every plate fails the metal 3 and metal 4 density rules of the finished
chip, because the plates fill their cells.

## Capacitance

The bench `benches/capacitor.sp` drives the top plate at 1.4 GHz and takes the
capacitance from the current out of the bottom plate, so each plate's capacitance to the
substrate is left out.

| corner | extracted (fF) | schematic (fF) |
|---|---|---|
| tt, 1.8 V, 27 C | 1022.7 | 981.2 |
| ss_rc_high, 1.62 V, 85 C | 1145.0 | 1103.5 |
| ff_rc_low, 1.98 V, -40 C | 907.3 | 865.8 |

The extracted figures come from the sign-off run above and the schematic figures from
`signoff sim signoff/prims.toml capacitor --schematic` at the same commit. The kit's
model is 2.0 fF/um2 over the plate with 0.15 um added to each side,
2.0 x 22.15 x 22.15 = 981.2 fF, which the test `capacitor_by_hand` in
`tests/cap_mim.tcl` checks against the bench on the schematic within 1 %. The extraction
adds 41.5 fF of metal 3 to metal 4 capacitance beside the device. The plate lies between
those metals, so this is probably counted twice, and the schematic figure is the better
estimate.
