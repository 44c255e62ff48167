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

## Benches

Each bench deck in `benches/` holds the circuit around the driver and includes its
measurement from `benches/control/`. The CACE testbenches in `cace/templates/` include
the same files, and `doc/datasheet.md` gives the datasheet's figures on the schematic and
on CACE's extraction. Our own tools that run a deck outside the project's root read it
through `pool::deck`, which inlines the control file as signoff does.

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

Every binding row, with its worst point on the schematic and on the extraction, is in
the table below. The extracted figures are those of the sign-off run in the CI run of
`.ci/run` at commit `ab33101`, and the schematic figures come from
`signoff sim signoff/txdriver.toml BENCH --schematic` at the same commit (the gain's at
`90a3013`). The Monte Carlo row `gain_mc` is in `doc/montecarlo.md`. Its 40 samples at
tt, 1.62 V, 27 C give a mean minus three sigma of 9.23 dB on the extraction against
the 7 dB row, in the sign-off run at commit `4232bbd`.

| row | limit | schematic, worst | extracted, worst | worst point | margin, extracted |
|---|---|---|---|---|---|
| gain | at least 7 dB | 10.33 dB | 8.73 dB | `ss_rc_high`, 1.62 V, -40 C | 1.73 dB |
| supply_current | at most 3 mA | 0.919 mA | 0.862 mA | tt, 1.8 V, 27 C | 71 % |
| swing_1db | at least 0.8 Vpp | 1.082 Vpp | 0.987 Vpp | ss, 1.62 V, -40 C | 23 % |
| off_current | at most 2 uA | 3.28 nA | 3.85 nA | ff, 85 C, 1.98 V | three decades |
| enable_settle | at most 100 ns | 73.6 ns | 80.7 ns | `ss_rc_high`, 1.62 V, -40 C | 19 % |
| vout_drop (own) | at most 0.1 V | 10.7 uV | 12.3 uV | ff, 85 C, 1.98 V | |
| vout_drop_cold (own) | at most 0.1 V | 0.06 uV | 0.56 uV | ss, -40 C, 1.98 V | |

The stretch rows print 6.79 nV/rtHz of output noise and a supply-step time of 21.4 ns at
tt on the extraction, next to the s11, bandwidth and area figures above.

## Gain

The gain is abs(v(out)/v(in)) at 1.4 GHz, with `in` the driver's pin behind the 50 ohm
source and 0.25 pF on `out` (`benches/ac.sp`). It holds at all 63 points of the row on
the extracted driver. The least gain is 8.73 dB at `ss_rc_high`, 1.62 V and -40 C, which
is 1.73 dB above the row, and the greatest is 13.16 dB at `ff_rc_low`, 1.98 V and -40 C.
The worst point is the same on the schematic. The table comes from
`signoff sim signoff/txdriver.toml ac`, on the extraction and with `--schematic`, at
commit `90a3013`.

| point | schematic (dB) | extracted (dB) | layout loss (dB) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 12.78 | 11.33 | 1.46 |
| `ss_rc_high`, 1.8 V, 27 C | 11.97 | 10.44 | 1.53 |
| `ff_rc_low`, 1.8 V, 27 C | 13.32 | 12.00 | 1.33 |
| `ss_rc_high`, 1.62 V, -40 C (worst) | 10.33 | 8.73 | 1.60 |

The gain peaks at a few hundred MHz, and 1.4 GHz lies on the slope that the 0.25 pF load
sets. The 3 dB bandwidth (a stretch row) is 435 to 828 MHz over the seven corners, and at
every point of that run the least gain over 1.395 to 1.400 GHz was the gain at 1.4 GHz.
The input reflection (a stretch row) is -0.53 to -0.65 dB. The driver's input is a few
hundred ohms and reactive, because the driver is fed from the chain, and the 50 ohm
source is only the specification's test condition.

Our own aim of 2 dB of margin after extraction is missed by 0.27 dB. It is a target and
not a row, and it is listed in `signoff/pending` with the sizing study's answer below.

`tests/driver_benches.tcl` runs the ac bench on linear stand-ins whose gain, reflection
and band edges are known by hand: a gain of ten behind a 100 MHz high pass and a 4 GHz
low pass, into 100 ohm at the input. The bench agrees within 0.01 dB and 0.5 % of the
bandwidth. The bandwidth is found with a loop over the sweep rather than `meas`, because
a failed measure voids the whole run in signoff, gain included. A band that runs off the
sweep prints no bandwidth and leaves the gain standing, which a test also checks.

## Where the layout loses gain

The sizing study predicted 9.25 dB at the worst point with its first layout allowance,
0.52 dB more than the extraction gives. `make loss` takes signoff's run folders of the
ac bench at that point, writes copies of the extracted netlist with one kind of
parasitic removed at a time, and runs each at the same corner (`driver/loss.tcl`). A
resistor is removed by shorting it (1 mohm), a capacitor by deleting it, and a junction by
zeroing the gain fets' drain and source areas and perimeters. The unchanged copies must
give signoff's own figures within 0.01 dB, so the copies run the deck that signoff ran.
The figures below are from `make loss` at commit `b3a1524`.

| removed from the extraction | current (mA) | gain (dB) | gain recovered (dB) |
|---|---|---|---|
| nothing | 0.407 | 8.73 | |
| gate wiring resistance (`gn`, `gp`) | 0.407 | 8.79 | 0.06 |
| source and drain wiring resistance (`out`, `sn`, `vdd`, `vss`) | 0.418 | 9.25 | 0.52 |
| resistor heads (`bias`, `rs` and the resistors' inner nodes) | 0.423 | 8.92 | 0.18 |
| wiring capacitance, all | 0.407 | 9.68 | 0.95 |
| wiring capacitance from `out` to ground | 0.407 | 9.49 | 0.76 |
| wiring capacitance from `out` to the gates | 0.407 | 8.84 | 0.11 |
| wiring capacitance from the gates to ground | 0.407 | 8.80 | 0.07 |
| gain fets' junctions | 0.407 | 9.03 | 0.30 |
| all wiring resistance and capacitance | 0.434 | 10.47 | 1.74 |
| (the schematic) | 0.439 | 10.33 | 1.60 |

The gate straps do their job, and gate resistance costs only 0.06 dB. The source and drain
wiring costs 0.52 dB, part of it through the bias, because the resistance of the supply
rails lowers the stage current by 2.6 %. The resistor heads cost 0.18 dB. Magic adds
wiring resistance on each head contact that the kit's model already holds
(`doc/res_fb.md`), so Rref reads about 5 % high and the stage draws 3.8 % less current.
That is a pessimism of the extraction against the silicon, but signoff judges the
extraction. The junctions are in the schematic too (xschem's default areas), so they are
not part of the 1.60 dB. Without any wiring parasitic the extraction gives 0.14 dB more
than the schematic, which we have not broken down further.

The wiring capacitance, 0.95 dB, is the largest part. `make loss` also sums it by net:

| net | to `in` (fF) | to `out` (fF) | to the other gate (fF) | to ground (fF) |
|---|---|---|---|---|
| `gn` | 42.5 | 1.9 | 1.1 | 8.9 |
| `gp` | 42.6 | 1.6 | 1.1 | 10.2 |
| `out` | 0.0 | | 3.5 | 29.8 |

The 29.8 fF from `out` to ground is close to the 29 fF that the first allowance gave the
output (0.29 fF per um of the 100 um of gain devices). The first allowance left out the
gate wiring, which the Miller effect makes count on the output too. The 42 fF from each
gate to `in` is the fringe of the MIM plates, in parallel with the coupling capacitors,
and it helps a little.

The same removal on the study's candidate at the pick's sizes and the same corner shows
what each part of the allowance expected. The first allowance is from `make loss` at
commit `90a3013`, the corrected one from commit `b3a1524`:

| part | first allowance (dB) | extraction (dB) | corrected allowance (dB) |
|---|---|---|---|
| gate resistance | 0.04 | 0.06 | 0.04 |
| source and drain resistance | 0.65 | 0.52 | 0.64 |
| resistor heads | | 0.18 | 0.16 |
| wiring capacitance | 0.77 | 0.95 | 0.95 |
| junctions | 0.30 | 0.30 | 0.30 |
| gain at the worst point | 9.25 | 8.73 | 8.92 |

The study's candidate also differs from the schematic before any allowance. Without its
allowance it gives 10.72 dB where the schematic gives 10.33 dB. Its pfet has 15 fingers
of 4 um and its mirror reference one finger, while `inv_cc` draws the gain pfet with as
many fingers as the nfet (20 of 3 um) and `mirror` draws the reference as two fingers.
With those finger counts the candidate gives 10.53 dB, so 0.19 dB of the 0.39 dB lie in
the finger counts, and the rest in smaller differences that we have not broken down
(dummies, inverter B, the resistors' drawn width).

The 0.52 dB between the study and the extraction is therefore 0.39 dB of device drawing
and 0.13 dB of layout loss that the first allowance did not carry. We corrected the
allowance in `sizing/candidates.spice`, with the gate wiring to ground (0.22 and
0.17 fF per um of nfet and pfet width) and to the drain (0.048 and 0.026 fF per um), and
with the resistor heads as 4.9 % of every resistor. The corrected allowance predicts
8.92 dB at the worst point. The check against the extracted `inv_cc` default
(`allowance_against_extraction`) now gives 13.65 dB against 13.78 dB, within its
0.5 dB.

## Does the pick still hold?

No, not under the study's own targets. `make sizing` at commit `f47b3fe` (2 min 33 s on
eight cores) predicts 8.92 dB for the pick, under the 9 dB gain target, and none of the
four finalists that meet the gain target meets every other target:

| finalist | current at tt (mA) | worst gain (dB) | start-up (ns) | swing (Vpp) | misses |
|---|---|---|---|---|---|
| psplit, nfet 60, pfet 60, Rref 10 k | 0.86 | 9.13 | 80.0 | 0.83 | swing (0.96 Vpp) |
| psplit, nfet 40, pfet 80, Rref 10 k | 0.89 | 9.14 | 81.4 | 1.33 | start-up (80 ns) |
| psplit, nfet 60, pfet 80, Rref 10 k | 0.92 | 9.37 | 82.1 | 1.17 | start-up (80 ns) |
| psplit, nfet 40, pfet 40, Rref 7.5 k | 0.92 | 9.17 | 73.6 | 0.76 | swing (0.96 Vpp) |

The study therefore writes no pick, and `sizing/pick.tcl` is still the one made at
`90a1c93`. The drawn driver is not changed in this step. It meets the gain row at every
point with 1.73 dB to spare, and each finalist that meets the gain target misses another
target instead. The pick's own start-up and swing were not run again with the corrected
allowance, because the study runs transients on its finalists only. Choosing a new size
needs those figures, preferably from the transient benches on the extraction, and the
study's candidates should first draw the pfet and the mirror reference with the finger
counts of the layout. This stands in `signoff/pending`.

The transient benches now give the drawn pick's own figures on the extraction (the
sign-off run at commit `ab33101`). Its swing is 0.987 Vpp at worst, which meets the
study's 0.96 Vpp target. Its start-up is 80.7 ns at `ss_rc_high`, which misses the
80 ns target (the row's 100 ns less 20 %) by 0.7 ns, against the study's 75.0 ns on the
candidate without layout. Both rows themselves are met, with 23 % and 19 % to spare.

## Planted faults in the gain stage

| fault | what the patch does | entry | result in the sign-off run |
|---|---|---|---|
| `halved_nfet` | every finger of the gain nfet 1 um instead of 2 um in `driver/txdriver.params` (20 um of 40 um), and the inverter placed 1 um higher so that its wiring still meets it | `lvs` | caught: XMNA is W=40 in the schematic and W=20 in the layout |
| `halved_nfet` | the same | `spec:gain` | not caught: 7.59 dB at worst (`ss_rc_high`, 85 C, 1.62 V) |
| `open_feedback` | the metal 1 wire from the nfet gate strap to Rf left out | `lvs` | caught: `gn` split from Rf's end |
| `open_feedback` | the same | `spec:gain` | caught: -22.1 to -19.6 dB at all 63 points |

`inv_cc` draws both rows of an inverter with one finger count, so the patch halves the
nfet's finger width rather than its finger count. With the mirror bias the stage current
is set by Rref, and a halved nfet lowers the worst gain by only 1.14 dB. The gain row
cannot catch it, as the design review predicted (DR4). The miss is listed in
`signoff/pending`, and the fault's LVS entry gates. The design is not weakened to catch
it. The results are from `signoff run signoff/txdriver.toml` at commit `90a3013`. That
run prints no figure for a fault entry that is not caught, so the halved copy's 7.59 dB
comes from `signoff sim signoff/txdriver.toml ac` on a copy of the project with the
patch applied, at the same commit.

## Compression

The compression bench (`benches/tran.sp`) drives a 1.4 GHz tone whose amplitude is
stepped up in one transient. The first step is 10 mV at the source, and its gain is the
small-signal gain of the run. The steps after it start at 40 mV and rise by 1 dB each,
up to 0.4 V. Each step lasts 16 periods. The first 12 let the bias settle and the last 4
give the fundamentals of `out` and `in` by a Fourier sum over whole periods. The 1 dB
point is interpolated in input dB between the first step compressed by 1 dB or more and
the step before it, and `swing_vpp` is twice the output fundamental there. The envelope
changes only at whole periods, where the sine crosses zero, so the source never jumps.
A run whose last step is compressed by less than 1 dB prints no swing.

The step length follows the bias nodes. A large signal moves the level of `out`, and
`gn` follows it through Rf inside the stage's own loop, which makes most of its move
within 1.5 ns on the extraction. `gp` is tied to the mirror through Rb and its coupling
capacitor, a time constant of about 15 ns, but it moves by less than 2 mV at 0.15 V of
input, so its tail changes the output amplitude by 0.3 % at most. Twelve periods
(8.6 ns) settle `gn` many times over. `tests/driver_tran.tcl` runs the schematic at
`ss_rc_high`, 1.62 V, -40 C with steps twice as long and requires the swing to move by
less than 2 %. The same comparison on the extraction at ss, 1.62 V, -40 C, run once
outside CI with the tests' `bench_at` on the bench of commit `ab33101`, gave 0.987 and
0.983 Vpp, 0.36 % apart.

| point | schematic (Vpp) | extracted (Vpp) | small-signal gain, extracted (dB) |
|---|---|---|---|
| ss, 1.62 V, -40 C (worst) | 1.082 | 0.987 | 9.13 |
| ss, 1.62 V, 27 C | 1.191 | 1.083 | 9.30 |
| ss, 1.62 V, 85 C | 1.231 | 1.146 | 9.28 |
| `ss_rc_high`, 1.62 V, -40 C | 1.109 | 1.044 | 8.70 |
| `ss_rc_high`, 1.62 V, 27 C | 1.183 | 1.078 | 8.93 |
| `ss_rc_high`, 1.62 V, 85 C | 1.226 | 1.134 | 8.94 |

The row asks for 0.8 Vpp, so the worst point has 23 % to spare. The figures come from
`signoff sim signoff/txdriver.toml tran` on the extraction and with `--schematic`, at
commit `ab33101`. The small-signal gain of the run sits within 0.03 dB of the ac bench at
the same points, because the first step is small.

The swing is compared by hand with the supply headroom. A stage that saturates like a
tanh at amplitude A reaches its 1 dB point at an output amplitude of 0.635 A, so its
1 dB swing is 1.27 A. Taking A as the distance from the level of `out` to the nearer
rail (the switch node `sn` below, `vdd` above), the schematic at `ss_rc_high`, 1.62 V,
-40 C has 0.78 V of headroom and the model gives 0.99 Vpp against the bench's 1.11 Vpp.
The test holds the two within 30 %, which catches a factor of 2 either way. Stand-ins
with known answers check the measurement itself: a linear gain of ten prints its
20 dB and no 1 dB point, a tanh stage gives its 1 dB point within 1 % (the rest is the
interpolation over a 1 dB step), and a tanh whose last step is compressed by 0.95 dB
prints no swing where one at 1.05 dB does.

## Start-up

The enable bench (`benches/enable.sp`) starts from the operating point with `en` low,
which is the settled disabled state, and steps `en` high four periods into the run with
a 10 mV tone at the source. Every period of `out` and of the `in` pin is fitted with an
offset, a slope and the tone, because the output level moves by about a volt during
start-up and a slope would leak into the sine term. The per-period gain is the ratio of
the two tones. The run stops 300 ns after the edge, and the final value is the mean
gain over the last 50 ns (70 periods). The same deck first runs `op` and `ac` with `en`
high, and `settle_ns` is printed only when three things hold:
- `out` is within 0.1 V of the supply just before the edge,
- the final value is within 0.1 dB of the ac gain,
- the final value meets the 7 dB gain row.

`settle_ns` is the end of the last period whose gain lies outside a window of 1 dB
less that gap around the final value. A run that has not quite settled ends further
from the ac gain and gets a narrower window, so it can only report a longer time. A
dead or weak switch gives a low final gain and no figure, which fails the row.

| point | schematic (ns) | extracted (ns) | final gain, extracted (dB) | gap to ac (dB) |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 57.1 | 64.3 | 9.124 | 0.032 |
| `ss_rc_high`, 1.62 V, -40 C (worst) | 73.6 | 80.7 | 8.699 | 0.033 |

The row allows 100 ns, so the worst point has 19 % to spare. The figures come from
`signoff sim signoff/txdriver.toml enable`, on the extraction and with `--schematic`,
at commit `ab33101`. One run on the extraction at `ss_rc_high` took 85 s of one core and
105 MB at its peak (`/usr/bin/time -v ngspice -b run.sp` in a copy of that run's
folder), because the bench saves only `in` and `out` and writes no rawfile.

Start-up is set by the pfet gate. When `en` rises the pull-up on `bias` lets go, and
`gp` must fall by about Vsg from the supply through Rb into its coupling capacitor and
the gain pfet's gate, with time constant tau_p = Rb (Ccp + Cgg). The gain is within
1 dB once `gp` is within dv = (1 - 10^(-1/20)) Id / gm of its final level, so the time
is about tau_p ln((VDD - Vgp) / dv). `gn` falls through Rf with a shorter constant and
does not set the time. With values read from the operating point, the model gives
75.0 ns at `ss_rc_high` (tau_p 16.2 ns) and 58.6 ns at ss (tau_p 12.8 ns), against
73.6 and 57.1 ns from the bench on the schematic. `tests/driver_enable.tcl` holds the
two within 0.8 to 1.25, and the same model with tau_p doubled or halved fails.

The same test script checks the bench's conditions on the schematic and on stand-ins:
- with the series switches' gates tied low the final gain is -20 dB, and no figure is
  printed (DR3),
- a run cut short at 120 ns after the edge ends 0.41 dB under the ac gain and prints no
  figure, and one cut at 200 ns gives the same 73.6 ns as the full run (DR26),
- Rb segments of 6.6 um instead of 4.185 um (Rb 1.46 times larger) settle in 102.1 ns
  and fail the row, and 6.3 um segments give 98.6 ns,
- without the hold pfet `out` sits at 0.37 V before the edge at ss and -40 C, and no
  figure is printed,
- behavioural stand-ins check each condition just inside and just past its bound, and
  that the last excursion outside the window sets the time.

## Disabled state

With `en` low the leak bench (`benches/leak.sp`) prints the supply current
`idd_off_ua` and `vout_drop_v`, the supply minus the level of `out`. The locked row
holds the current at ff and `ff_rc_low`, 85 C. Two rows of our own in
`signoff/txdriver.toml` hold the drop to 0.1 V, one at the same points (`vout_drop`)
and one at -40 C at tt and ss, 1.62 and 1.98 V (`vout_drop_cold`). The cold row is the
one that can see a missing hold pfet, because when hot the leakage alone keeps `out`
near the supply.

| point | `idd_off_ua`, schematic | `idd_off_ua`, extracted | `vout_drop_v`, extracted |
|---|---|---|---|
| ff and `ff_rc_low`, 85 C, 1.62 V | 0.00250 | 0.00294 | 11.0 uV |
| ff and `ff_rc_low`, 85 C, 1.8 V | 0.00287 | 0.00337 | 11.5 uV |
| ff and `ff_rc_low`, 85 C, 1.98 V (worst) | 0.00328 | 0.00385 | 12.3 uV |
| tt, -40 C, 1.62 and 1.98 V | | 0.00012 and 0.00015 | 0.5 uV |
| ss, -40 C, 1.62 and 1.98 V | | 0.00011 and 0.00014 | 0.6 uV |

The figures come from `signoff sim signoff/txdriver.toml leak` on the extraction and
with `--schematic`, at commit `ab33101`. The two ff corners give the same figures to the
printed digit, because their passives carry no current while disabled. The worst
current, 3.85 nA, is three decades under the 2 uA row. signoff fails a figure that
seems to lack its unit's prefix, and 3.85 nA printed in uA lies just outside the range
where it does so (the sign-off run accepted it). `idd_off_ua` is therefore not listed
in the bench's `as_printed`, and signoff's own check of a figure met only by its sign
stays on. A later change that brings the worst current under about 2 nA will need the
listing and a row of our own that holds the current at least 0.

Nearly all of the current is leakage of the open series switches. The gain nfet above
them follows its gate, which Rf holds at the supply, so the switches' drain `sn` sits
at 1.65 V at ff, 85 C, 1.98 V. `tests/driver_leak.tcl` checks this at that point in two
ways. A deck of the leakage paths (`tests/cases/leak_paths.sp`), with every device
alone at the node levels of the bench, gives 3.28 nA into vss (3.04 nA from the series
switches, 0.21 nA from the reference switch and 0.03 nA from the junctions) and
3.75 nA from vdd, against the bench's 3.85 nA. The test holds the bench within a factor
of 1.5 of the paths, signed. One 2 um switch finger alone at 1.65 V leaks 88 pA, and
the 40 fingers give 3.52 nA, which the test holds within 0.9 to 1.4 of the bench. The
extraction reads 17 % more than the schematic. Magic extracts each switch as 20
single-finger devices, and the kit's model gives a lone 2 um finger 88 pA against
76 pA a finger for the schematic's 20-finger device.
The n-well to substrate junction is in neither netlist, so its leakage is in no figure.

The sizing study's 3.3 nA at this point is therefore right. The design review's
estimate of a tenth of it compared against the same switches at 27 C, where they leak
0.23 nA.

The own planted fault `no_hold` removes the hold pfet from the schematic and the
layout. LVS still passes, so only the level of `out` can catch it. On its extraction
`out` drops by 1.12 and 1.37 V at tt and by 1.11 and 1.39 V at ss (-40 C, 1.62 and
1.98 V), and `vout_drop_cold` fails at all four points. At ff and 85 C the drop is only
3.8 to 5.0 mV, which the hot row alone would not see.

## Supply step and noise

Two stretch rows are measured at tt only. The step bench (`benches/step.sp`) starts
from the operating point at 1.62 V with `en` high and a 10 mV tone, steps the supply to
1.98 V five periods into the run, and fits each period as the enable bench does.
`settle_ns` is the end of the last period outside 1 dB of the mean gain over the last
50 ns, and it is printed only when that final value is within 0.1 dB of the ac gain at
1.98 V. The run is 140 ns, because `gp` settles through Rb with about 17 ns on the
extraction. The gain jumps up with the supply and decays to its final value from above.

The noise bench (`benches/noise.sp`) prints the output noise density at 1.4 GHz.
ngspice-45 has no noise analysis under KLU, which the configuration selects for every
run, so the deck switches to the sparse solver before `noise` (DR25).

| figure | schematic | extracted |
|---|---|---|
| `step.settle_ns` | 17.9 ns | 21.4 ns |
| `noise.vn_out_nv` | 7.36 nV/rtHz | 6.79 nV/rtHz |

The figures come from `signoff sim signoff/txdriver.toml step` and `noise` at tt, on
the extraction and with `--schematic`, at commit `ab33101`. `tests/driver_step_noise.tcl`
checks the noise bench against the thermal noise of a resistor into the 0.25 pF load
(within 1 %), shows that the deck prints its figure under the configuration's options
and fails without its `option sparse` line, and checks the step bench on stand-ins whose
gain follows a filtered copy of the supply, in both senses, against times known by
hand. On the extraction a run twice as long gives 22.1 ns, one period later, because
the final value of the shorter run is 0.008 dB higher and that period's gain sits
within 0.01 dB of the window's edge.

## Two checks of the benches

Two checks of our own reach the gain and the compression point a second way on the
extracted driver, so that a wrong bench or a wrong measurement shows up as a
disagreement. `make checks` runs both (`driver/checks.tcl`) and prints one line for
each comparison, and `make test` runs it.

The first compares the ac gain at 1.4 GHz with the gain of a 10 mV, 1.4 GHz tone in a
transient. It takes signoff's ac run at the point, puts the tone on the same source,
runs 20 periods to settle and 20 more, and writes `in` and `out` at 32 points a period.
The Fourier sums over those last whole periods are made in Tcl, apart from ngspice's
own arithmetic, and the two gains must agree within 0.5 dB.

| point | ac (dB) | tone (dB) | difference |
|---|---|---|---|
| tt, 1.8 V, 27 C | 11.325 | 11.299 | -0.027 dB |
| `ss_rc_high`, 1.62 V, -40 C (the gain row's worst) | 8.732 | 8.702 | -0.030 dB |

The tone sits 0.03 dB under the ac gain, as the 10 mV tone of the enable bench does
(DR28).

The second compares the compression bench's `swing_vpp` with a tanh stage,
v_out = A tanh(g v_in / A), within 10 %. g is the gain of the bench's small step, and
A is the headroom of `out` at the operating point, the distance to the nearer of its
two limits: `vdd` above and the switch node `sn` below. The check runs its own
operating point on the bench's deck for the three levels. The model's 1 dB point is
found by Fourier from the tanh, against the model's gain at the small step as the
bench measures it. At the swing row's worst point (ss, 1.62 V, -40 C) `out` sits at
0.847 V, so A is 0.773 V, and the model gives 0.983 Vpp against the bench's
0.987 Vpp, a ratio of 1.004.

We first took A from the bench's top step instead, as the level that makes the tanh
pass through it. That gives A = 0.932 V and 1.185 Vpp, 17 % over the bench, because the
extracted stage compresses gradually from small amplitudes (0.46 dB at 0.11 V on the
`in` pin) and its output keeps rising towards the rails (0.84 V at 0.39 V in, 2.4 dB of
compression). A tanh through the top step is too hard. The headroom is the usual hand
estimate, and it is the one the check keeps. The figures come from `make checks` at
commit `7e31631`.

`tests/driver_compare.tcl` checks both on stand-ins with known answers: a divider
buffered to a gain of one half, whose ac and tone gains both land within 0.01 dB of
-6.02 dB, and a tanh stage with A = 0.5 V and g = 4 placed 0.9 V above ground, whose A
the check finds exactly and whose swing it computes within 0.5 % of the hand value. A
run folder whose ac figure is moved by 0.49 and 0.51 dB either way passes and fails, as
does a swing moved to 1.099, 1.101, 0.901 and 0.899 times the model. Missing, empty and
garbled logs, waveform files and staircase lines each fail, and so does a linear stage
that never reaches its 1 dB point. The checks start ngspice through the same pool as
the sizing study, whose `.spiceinit` sets the kit's `hsa` mode, and the test runs the
binning deck there (DR17).

## Planted faults in the switch and the hold

| fault | what the patch does | entry | result in the sign-off run |
|---|---|---|---|
| `weak_switch` | both series switches cut from 20 fingers to 2 (8 um in all instead of 80 um), in the schematic and in `driver/txdriver.params` | `spec:enable_settle` | caught: the final gain is 6.30 dB at ss and 6.01 dB at `ss_rc_high`, so neither run prints a figure |
| `weak_switch` | the same | `spec:gain_mc` | caught: mean minus three sigma 6.12 dB over the 40 samples (`doc/montecarlo.md`) |
| `no_hold` | the hold pfet on `out` removed from the schematic and the layout | `spec:vout_drop_cold` (own row) | caught: `out` drops by 1.11 to 1.39 V at all four cold points |

Both patched copies pass LVS, so each fault is caught by its figure and not by a broken
netlist. The weak switch is caught only after extraction. On the schematic the same
patch still gives 8.02 and 7.71 dB of final gain and starts up in 54.3 and 69.3 ns,
which would pass, so the catch rests on the 1.7 dB that the layout loses. The gain row
also fails under this fault (6.03 dB at `ss_rc_high`, 1.62 V, -40 C), but no entry
asks for it. The results are from the sign-off runs at commits `ab33101` and `4232bbd`
(the Monte Carlo entry), and the weak switch's schematic
and gain figures from `signoff sim` on a copy of the project with the patch applied.

## Views

Besides its layout, netlists, extraction and LEF, the driver has a behavioural model
and an xschem symbol.

The Verilog-A model `models/txdriver.va` sees the driver from its pins at one point, tt,
27 C and 1.8 V. Its input is a resistor in series with a capacitor, and its output a
conductance beside a capacitor, both fitted to the extracted impedances at 1.4 GHz. A
transconductance behind a first-order lag gives the gain and its phase into the 0.25 pF
load, and a tanh limits the swing, with A = 1.070 V and g = 3.674 fitted by least squares
to the tran bench's staircase up to its 1 dB step. After `en` rises, a delay and a time
constant (18.9 ns and 15.0 ns) bring the gain up, and the supply current and the output
level move between their enabled and disabled values. `models/figures.tcl` runs the
benches and a small characterization deck (`models/characterize.sp`) on the extraction
and writes `models/txdriver_fit.txt`, and `models/fit.tcl` writes the model from it.
`make model` compiles it with OpenVAF, and `tests/model.tcl` runs the same benches on it
and compares.

| figure | model | extraction | tolerance |
|---|---|---|---|
| `ac.gain_db` | 11.33 dB | 11.33 dB | 0.5 dB |
| `tran.swing_vpp` | 1.374 V | 1.356 V | 10 % |
| `enable.settle_ns` | 52.85 ns | 52.14 ns | 20 % |
| `op.idd_ma` | 0.8623 mA | 0.8623 mA | 5 % |
| `leak.idd_off_ua` | 0.1700 nA | 0.1700 nA | 5 % |

The extracted figures come from `tclsh models/figures.tcl` on the rc extraction that
`make crossings` took at ef76917, and the model's from `tclsh tests/model.tcl`. The
phase (110.5 degrees), the impedances and the enabled output level (0.840 V) also match.
The model holds one point only: it has no corners, no temperature and no supply
dependence beyond its currents and levels, so it serves system simulation at nominal
conditions, not sign-off.

`xschem/txdriver.sym` is written by `xschem/symbol.tcl` from the schematic's ports, in
their order, and `tclsh xschem/symbol.tcl check xschem/txdriver.sch xschem/txdriver.sym`
fails on a missing, extra, renamed or reordered pin (`tests/views.tcl`). The testbench
`xschem/txdriver_tb.sch` places the symbol in the ac bench's circuit. `tests/views.tcl`
netlists it in batch and simulates it with the transistor netlist, the extraction and
the model, which give 12.78, 11.33 and 11.33 dB at tt.

The pin check (`prims/pin_check.py`) also reads the driver's LEF against
`driver/txdriver.params`: every declared pin must be there and no other, with its
declared layer among its port's layers (`tests/checks.tcl`). Magic writes each pin's
whole net into its port and marks vdd and vss as signal pins, so a stricter check waits
on wider pin labels (`own:lef_pins` in `signoff/pending`).
