# Guard rings: ring_ptap and ring_nwell

A guard ring is a closed rectangle of tap around an inner area, with a full ring of local
interconnect and a full ring of metal 1 over it and contact rows along every side. The
top and bottom contact rows run through the corners, and the side rows stop short of
them by the contact spacing. `ring_ptap` is p+ substrate tap for nfet groups, and
`ring_nwell` is n+ well tap inside an n-well that covers the ring and the whole inner
area, so that a pfet group placed inside shares the well. Both are drawn by
`draw::tap_ring` in `prims/draw.tcl`.

The inner area runs from the origin to the inner width and height, and the ring's inner
edge lies on it, so the devices placed inside keep their own tap-to-diffusion spacing.
Each cell records its ring in the `ring` property of its `.mag` (kind, inner area and
width, in um), which the ring check reads.

The generators are `prims/ring_ptap.tcl` and `prims/ring_nwell.tcl`, and the parameters
are in `params/ring_ptap.tcl` and `params/ring_nwell.tcl`.

## Pins

| pin | layer | function |
|---|---|---|
| ring | met1 | the ring, labelled on its bottom side (ground for ring_ptap, power for ring_nwell) |

## Parameters

| parameter | default | range | unit |
|---|---|---|---|
| inner_width | 20.0 | 0.5 to 60.0 | um |
| inner_height | 10.0 | 0.5 to 60.0 | um |
| width | 0.5 | 0.29 to 2.0 | um, the ring's own width |

The least width holds one contact row with its enclosures.

## Variants

Both primitives have the same five variants. Areas come from
`signoff run signoff/prims.toml` at commit `12af169` (2026-12-22).

| variant | inner area (um) | width (um) | ring_ptap area (um2) | ring_nwell area (um2) |
|---|---|---|---|---|
| default | 20 x 10 | 0.5 | 239.1 | 242.6 |
| small | 0.5 x 0.5 | 0.29 | 1.8 | 2.1 |
| large | 60 x 60 | 2.0 | 4128.1 | 4142.2 |
| wide | 5 x 5 | 2.0 | 85.6 | 87.6 |
| flat | 60 x 0.5 | 0.29 | 80.9 | 87.8 |

Every variant passes DRC (Magic's full rules and the kit's KLayout deck), extraction and
LEF in that run. signoff's LVS stops on each ring with "the schematic holds no device",
because a ring has none. These items stay open in `signoff/pending` with a 'tool:'
reason, and the ring check below stands in for them.

## Ring check

`prims/ring_check.tcl` runs Magic on the ring variants (or the cells given) and walks the
centre line of each recorded ring in steps of 0.1 um, asking at every step whether tap
and metal 1 are there. A closed centre line covered by a layer is a closed loop of that
layer. The step is smaller than the least spacing of tap (0.27 um) and metal 1
(0.14 um), so any gap wider than a step is found, and a narrower one is a spacing error
that DRC finds. The check then extracts the cell and requires the tap and the metal to
be one net, which for a p-tap ring is the substrate. It prints `PASS cell` or, for
example, `FAIL ptap_side: tap gap on the right side from (20.25, -0.25) to
(20.25, 10.25) um`.

`tests/rings.tcl` runs it on every ring variant and on broken copies made at test time:
a side removed (both kinds), a corner cut out, metal cut on one side only, metal not
joined to the tap (both kinds), a ring recorded where none is drawn, a cell with no ring
recorded, a garbled ring record, a missing layout and a garbled layout. Each must fail
and name the cell and the place.

### Rings placed in a block

A block such as the driver has no ring of its own but places ring cells as instances.
For a cell without its own `ring` property the check expands the cell, transforms the
ring of every direct instance whose cell records one into the block's coordinates, and
walks it there with the subcells' paint visible, reporting it as for example
`txdriver/ringn`. The one-net extraction runs on the ring cell itself. It then reads the
block's instance file (`driver/txdriver.params` for `txdriver`) and requires every device
instance to lie wholly inside the inner area of a ring of its kind: nfet switches and
`inv_cc` in a p-tap ring, pfet switches and pfet mirrors in an n-well ring. Resistors and
capacitors need no ring. `tclsh prims/ring_check.tcl build/driver/txdriver` checks the
driver, and the check with no argument still covers the ring variants only.

The walk sees the block's own wiring together with the ring, so metal 1 of the block
that crosses a cut in the ring's metal would hide the cut. The loop is then still closed
electrically. Which net each ring is on inside the block is left to LVS.
`tests/driver_checks.tcl` runs the check on the driver and on broken copies: a switch
moved out of its ring, the n-well ring removed, the hold pfet placed in the p-tap ring,
the rings drawn without their right side and the rings without contacts. Each must fail
and name the instance.

## Planted faults

| fault | the patch | caught by |
|---|---|---|
| ring_gap | leaves the right side out of every ring that `draw::tap_ring` draws | the ring check, which must say "gap on the right side" |
| tap_spacing | moves every `pd_switch` tap strip to 0.22 um from the fingers, inside the 0.27 um spacing | `drc` |

Both are `[[fault]]` entries of `signoff/prims.toml`, and again of
`signoff/txdriver.toml`, where the ring check runs on the driver's rings and DRC on the
driver.
