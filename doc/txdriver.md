# txdriver: the transmit pre-driver

The driver is a split-gate current-reuse inverter. One nfet and one pfet share the
output `out`, and each has its own gate. The nfet gate (`gn`) is self-biased through the
feedback resistor Rf from `out`, as in the thesis's pre-amplifier (section 4.4). The pfet
gate (`gp`) is DC-biased from a pfet mirror through the bias resistor Rb, and the mirror's
reference current is set by the res_high_po resistor Rref. Both gates are AC-coupled to
the input `in` by their own 1 pF MIM capacitor. The stage current then follows
(VDD - Vsg) / Rref instead of the exponential of the inverter's trip point, which is what
keeps the gain above 7 dB at ss, 1.62 V and -40 C. The sizes come from the sizing study
(`doc/sizing.md`, `sizing/pick.tcl`).

![Schematic of the driver](txdriver_schematic.svg)

| port | direction | function |
|---|---|---|
| in | input | RF input, driven from a 50 ohm source |
| out | output | RF output into the PA's input (0.25 pF) |
| en | input | 1.8 V enable, asserted high |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate |

## Enable

While `en` is high the two series nfet switches connect the gain nfet's source `sn` to
`vss`, and the reference switch closes the Rref branch. While `en` is low both switches
are open, a 1 um pfet pulls the mirror's gate `bias` to `vdd` (and Rb takes `gp` with
it), so the gain pfet is off, and a second 1 um pfet holds `out` at `vdd`. Rf then takes
`gn` to `vdd` as well, so no node of the block floats. We hold `out` high rather than low
because a pull-down would put the whole supply across the gain pfet while it is off,
which leaks over the 2 uA row at ff and 85 C. With `out` high the only device with a
voltage across it is the open switch below the stacked nfets.

## Devices

| device | size | from |
|---|---|---|
| gain nfet | 40 um, 20 fingers of 2 um | `wn` of the pick |
| gain pfet | 60 um, 20 fingers of 3 um | `wp` of the pick |
| series switch | 80 um, two 40 um switches of 20 fingers | `wsw` of the pick |
| mirror reference | 6 um, 2 fingers of 3 um | `wr` of the pick |
| reference switch | 4 um, 2 fingers | as in the sizing study's candidates |
| pull-up and hold pfets | 1 um, one finger | as in the sizing study's candidates |
| Rf, Rref | 10 k, four segments of 0.69 x 4.185 um | `rf` and `rref` of the pick |
| Rb | 12.5 k, five segments of 0.69 x 4.185 um | `rb` of the pick |
| coupling capacitors | 1 pF, 22 x 22 um | `cc` of the pick |

Every fet has L = 0.15 um. The sizing study drew the gain pfet with 4 um fingers, and the
layout has 3 um fingers, because `inv_cc` gives both rows of an inverter the same number
of fingers. Narrower fingers lower the gate resistance a little and add some drain
junction. The test `tests/driver_schematic.tcl` compares every W, L and nf of the
schematic's netlist with `sizing/pick.tcl`, so a pick that moves without the schematic
fails.

The schematic `xschem/txdriver.sch` holds every device of the layout, with the dummies at
the ends of the `inv_cc` rows and of the mirror, and the tied-off inverter B and mirror
output (below). `make driver` writes its netlist to `build/driver/txdriver.spice`.

## Floorplan

![Layout of the driver](txdriver_layout.png)

The two coupling capacitors are stacked on the left, with `in` on a 2 um metal 3 strip
along their bottom plates. The bottom plate (metal 3) of each MIM capacitor faces `in`
and the top plate (metal 4) faces the gate, so the plate's parasitic capacitance to the
substrate loads the 50 ohm source and not the gate. The top plates run on metal 4 straight
over the guard ring to the gate straps of `inv_cc`, whose rows sit at the height where the
two capacitors meet. The via stacks from metal 4 down to metal 1 are inside the ring,
because metal 3 must keep 1.34 um from a MIM plate (capm.11). `out` leaves the output bus
of `inv_cc` on a 1.4 um wide metal 4 strip over the gain devices to the right edge. The
feedback resistor sits to the right of the inverter, joined to the nfet strap's right end
and to the output bus.

The gain pfet's sources are fed from `vdd` by a metal 2 plate over the whole `sp` bus of
`inv_cc`, which runs up over the p-tap ring to the n-well ring. The stage current is a
mirror of the reference, so the gain pfet's source must sit as close to `vdd` as the
reference's. When the bus was fed from its right end alone (commit `a818fa4`), the
operating point of the extraction at tt put the fingers' sources 9 to 14 mV below `vdd`,
against 2.4 mV for the reference's, and the stage drew 0.825 mA. With the plate
(commit `1a3383c`) the sources sit 2.6 to 6.6 mV below `vdd` and the stage draws
0.862 mA. Both currents are from `signoff sim signoff/txdriver.toml op --corner tt`. The
difference that remains comes from the source contacts, which two fingers share inside
the row and one finger uses at each end. As a check by hand, the fingers' sources moved
by about 6.9 mV on average and the gain pfet has a gm/Id of 6.4 per volt at tt (from the
schematic's operating point), which predicts 4.4 % more current, against 4.5 % seen.

The gain stage and its three nfet switches share one p-tap ring (`ringn`). The switches
lie below the inverter, and their drains reach the inverter's source bus on a metal 2
plate. The pfets of the bias (mirror, pull-up and hold) sit in an n-well ring (`ringp`)
above it. The resistors need no ring, and each has its own substrate strip tied to the
p-tap ring.

`inv_cc` has its pfet row inside the p-tap ring, together with its nfet row. Its rows
are wired together between them on metal 1 (the gate straps) and on metal 2 and 3 (the
drain strips and output buses), and the rings are metal 1 loops, so an n-well ring around
the pfet row alone would cut the gate straps. The pfet row keeps its own n-tap strip on
its far side, inside the n-well of the cell.

| instance | cell | function |
|---|---|---|
| `gain` | `inv_cc_gain` | inverter A is the gain stage; inverter B is tied off |
| `switch1` | `pd_switch_gain` | first half of the series switch between `sn` and `vss` |
| `switch2` | `pd_switch_gain` | second half of the series switch |
| `refswitch` | `pd_switch_ref` | switch in the reference branch, below Rref |
| `mirror` | `mirror_bias` | the reference is the diode that sets `bias`; the output device is tied off |
| `pullup` | `pd_switch_hold` | pulls `bias` to `vdd` while `en` is low |
| `hold` | `pd_switch_hold` | holds `out` at `vdd` while `en` is low |
| `rf` | `res_fb_default` | feedback resistor Rf from `out` to `gn` |
| `rb` | `res_fb_bias` | bias resistor Rb from `bias` to `gp` |
| `rref` | `res_fb_default` | reference resistor Rref from `bias` to the reference switch |
| `ccn` | `cap_mim_default` | coupling capacitor from `in` to `gn` |
| `ccp` | `cap_mim_default` | coupling capacitor from `in` to `gp` |
| `ringn` | `ring_ptap_gain` | p-tap ring around the gain stage and the nfet switches |
| `ringp` | `ring_nwell_bias` | n-well ring around the bias pfets |

The instance parameters are in `driver/txdriver.params`, apart from the schematic, so that
LVS ties the two. Each instance must equal a named variant in `params/`, which makes it a
cell of the primitives' sign-off, and a test checks that. The placement and wiring are in
`driver/txdriver.tcl`.

## Tied-off devices

Inverter B of `inv_cc` and the mirror's output device have no function in the driver. Both
are drawn at the least size that their primitive allows. Inverter B has one finger pair
in each row (4 um of nfet and 6 um of pfet). Its nfet gate is on `vss` and its drain on
`vdd`, and its pfet has gate, drain and source on `vdd`, so neither device conducts and
no node floats. The mirror runs at a ratio of one, and its output device has its drain on
its source (`vdd`), so it carries no current. B costs two finger pitches over the height
of `inv_cc` (0.86 x 10.19 um, 8.8 um2) and the mirror's output 0.74 x 5.98 um (4.4 um2).
Each is what one more pair of B, or one more step of the mirror's ratio, adds to the
width of the cell. The mirror's tie to `vdd` widens the n-well ring
by about 1 um (7 um2).

## Checks on the driver

| check | command | what it proves |
|---|---|---|
| DRC, LVS, extraction, LEF | `signoff run signoff/txdriver.toml` | the kit's rules, the layout against the xschem netlist with W and L |
| fingers | `tclsh prims/finger_check.tcl build/driver/txdriver` | finger counts and widths against the xschem netlist (DR5), and the W and L of every resistor segment and capacitor, which signoff's LVS does not compare for resistors |
| pins | `prims/pin_check.py --params driver/txdriver.params build/driver/txdriver.gds` | each port on its declared layer |
| rings | `tclsh prims/ring_check.tcl build/driver/txdriver` | both rings closed in place, every fet group inside a ring of its kind |
| plates | `tclsh driver/plate_check.tcl` | each MIM capacitor's bottom plate on `in` |

## Figures

The figures below come from the CI run of `.ci/run` at commit `aaf7aff` (2026-12-22),
under `taskset -c 0,1` with an empty HOME, where `signoff run signoff/txdriver.toml`
passed DRC, LVS, extraction and LEF and caught both planted faults (`ring_gap` through
the ring check on the driver, `tap_spacing` through DRC). The verdict is SIGNOFF OPEN,
open only on the rows whose benches are not built yet (`signoff/pending`).

| figure | value | limit | source |
|---|---|---|---|
| supply current, tt, 1.8 V, 27 C, extracted | 0.862 mA | at most 3 mA | `op.idd_ma` of the sign-off run |
| supply current, tt, schematic | 0.919 mA | | `signoff sim signoff/txdriver.toml op --schematic --corner tt` |
| area | 2484 um2 (54.1 x 45.9 um) | stretch row | `txdriver.area_um2` of the sign-off run |

The sizing study predicted 0.869 mA at tt. The schematic draws 6 % more, most of it
because its gain pfet has 3 um fingers where the study had 4 um. The extraction draws
6 % less than the schematic, and about half of that is Rref, which extraction reads about
5 % high (`doc/res_fb.md`). Both come from copies of the schematic's netlist run the same
way as the schematic figure above, outside CI:

| copy of the schematic | supply current, tt |
|---|---|
| as drawn | 0.919 mA |
| gain pfet as 15 fingers of 4 um | 0.883 mA |
| Rref segments 4.42 um long instead of 4.185 um (4.4 % more resistance) | 0.892 mA |

The two coupling capacitors take 993 um2 of the area, and the two tied-off devices about
20 um2. The floorplan leaves about 30 x 13 um free below the gain stage and to the right
of the lower capacitor, which a later revision can use.

The gain after extraction and the other rows of the specification are measured in the
next steps, and each stands in `signoff/pending` until its bench exists.
