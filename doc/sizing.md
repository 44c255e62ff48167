# Sizing study

The driver's gain stage is a split-gate current-reuse inverter. The nfet gate is
self-biased through the feedback resistor from the output, and the pfet gate is
AC-coupled to the input and DC-biased from a pfet mirror whose reference current is set
by a res_high_po resistor. The study below confirms this choice over the thesis's
self-biased inverter and a mirrored variant, and picks the sizes: nfet 40 um, pfet 60 um,
Rref 10 k, for 0.87 mA at tt and at least 9.25 dB of gain at every corner, supply and
temperature of the gain row.

Every figure here comes from `make sizing` at commit `90a1c93` (2026-12-22), which ran
in 2 min 38 s on eight cores and wrote its tables and plots into `build/sizing/`. The
pick is written to `sizing/pick.tcl`, and the two plots here are copies of the PNG files
that the same run drew with gnuplot.

## Method

The study (`sizing/study.tcl`) writes ngspice decks and runs them in parallel, one
ngspice process and one run folder per deck, one thread each, with as many workers as
cores. Every deck builds its corner the way signoff does, from the kit's continuous
parameter files for transistors, resistors and capacitors, and takes the corners from the
`[[corner]]` list of `signoff/txdriver.limits.toml`. So `ss_rc_high` and `ff_rc_low` are
included. The small-signal sweep runs one deck per PVT point with all candidates side by
side, each with its own supply, 50 ohm source and 0.25 pF load, which is 63 decks for
164 candidates. Transients run only for the finalists.

The candidates (`sizing/candidates.spice`) use the kit's fets, res_high_po resistors and
cap_mim_m3_1 capacitors. Every gain device carries a layout allowance, so that the pick
is made on post-layout gain:

| part | value | source |
|---|---|---|
| gate resistance | 534 ohm per nfet finger, 830 ohm per pfet finger | the gate bench on `pd_switch_gain` and `pd_switch_pgain`, less the model's own part |
| source and drain resistance | 157 ohm um (nfet), 480 ohm um (pfet) | the default switch's extracted less schematic on-resistance; the pfet scaled by the p+ to n+ licon resistance |
| drain and source junctions | 0.14 um2 per um of width | as our generators draw the columns |
| output wiring | 0.29 fF per um of nfet and pfet width | the wiring capacitance on `outa` of the extracted `inv_cc` default (35 fF for 120 um) |
| gate wiring to ground | 0.22 fF (nfet) and 0.17 fF (pfet) per um of width | the extracted driver (added at `f47b3fe`) |
| gate wiring to the drain | 0.048 fF (nfet) and 0.026 fF (pfet) per um of width | the extracted driver (added at `f47b3fe`) |
| resistor heads | 4.9 % of every res_high_po resistor | Magic's head contacts on top of the kit's model, `doc/res_fb.md` (added at `f47b3fe`) |

The allowance is checked against extraction by the test `allowance_against_extraction`
in `tests/sizing_study.tcl`. Inverter A of the `inv_cc` default, drawn with the
allowance's devices in the inverter bench at tt, gave 13.73 dB with the first allowance
and gives 13.65 dB with the corrected one, and signoff's extraction of the cell gives
13.78 dB. The limit of that check is 0.5 dB.

The last three rows were added after the driver's extraction showed 0.52 dB less gain at
the worst point than this study predicted. `doc/txdriver.md` breaks that down. With the
corrected allowance `make sizing` at `f47b3fe` predicts 8.92 dB for the pick below, under
the 9 dB gain target, and no finalist meets every target, so the study writes no pick.
The figures in the rest of this report are those of the run at `90a1c93`, with the first
allowance. The corner construction is
checked by `corner_against_signoff`, which runs the inverter bench on the `inv_cc`
default's schematic at `ss_rc_high` both ways. The study's header gives 11.397 dB, as
signoff's does.

## The thesis's sweep on our devices

The thesis sized its self-biased inverter from the gain and power against the nfet width
at (W/L)p/(W/L)n = 2/1 (Fig. 4.11). Our version uses L = 0.15 um, 1.4 GHz, 0.25 pF, the
feedback resistor of 10 k and a 1 pF coupling capacitor, with the layout allowance.

![Gain and power of the thesis's inverter against the nfet width](sizing_reproduction.png)

| nfet width (um) | gain, tt 1.8 V 27 C (dB) | power, tt (mW) | gain, ss 1.62 V -40 C (dB) | power, ss (mW) |
|---|---|---|---|---|
| 10 | 3.8 | 0.46 | -16.5 | 0.02 |
| 20 | 9.0 | 0.91 | -10.2 | 0.04 |
| 40 | 12.8 | 1.82 | -5.2 | 0.07 |
| 60 | 14.2 | 2.73 | -2.9 | 0.11 |
| 80 | 14.6 | 3.64 | -1.7 | 0.15 |
| 120 | 14.4 | 5.46 | -0.4 | 0.22 |

At tt the gain rises with width and flattens near 14.6 dB, where the devices' own
capacitance starts to load the output. At ss, 1.62 V and -40 C the same cells draw about
a twentieth of their tt current and have no gain at all, because the trip point leaves
almost no overdrive. No width meets the 7 dB gain row there, so the thesis's topology
fails our specification at any size. The output of the 2/1 inverter sits at 0.85 V at
tt, and the ratio that puts it at vdd/2 (0.9 V) is 4.4 on these devices.

## Candidates

Three topologies were swept at every locked corner, at -40, 27 and 85 C and at 1.62,
1.8 and 1.98 V:

| topology | bias of the nfet gate | bias of the pfet gate | grid |
|---|---|---|---|
| thesis | feedback resistor | the same node as the nfet | nfet 40 to 120 um, pfet twice that |
| psplit | feedback resistor | pfet mirror and bias resistor | nfet 20 to 60 um, pfet 40 to 120 um, Rref 5 k to 20 k |
| nsplit | nfet mirror and bias resistor | feedback resistor | as psplit |

Each mirror runs at a ratio of ten, every stage has its series nfet switch at twice the
gain nfet's width, and the feedback and bias resistors (10 k and 12.5 k) and coupling
capacitors (1 pF) are those of the start-up study in the plan.

![Worst gain against the supply current at tt](sizing_candidates.png)

None of the thesis inverters reaches 7 dB at the worst point. Of the split-gate
candidates, 36 psplit and 41 nsplit reach our 9 dB target (the row's 7 dB and 2 dB of
margin). For the same worst gain the two draw about the same current. The psplit's worst
point is `ss_rc_high` at 1.62 V, at -40 C for 47 of its 80 candidates and at 85 C for
the rest. The nsplit's is at 1.62 V and 85 C, at `ss_rc_high` or ff. The least current
that meets the target is 0.87 mA for psplit and 0.96 mA for nsplit.

## Finalists and the pick

The four candidates of least current at tt that meet the gain target went on to the
transient and disabled-state benches. The start-up run (`enable`) is the specification's
at ss and `ss_rc_high`, 1.62 V, -40 C, and starts from the settled disabled state with
the output held at vdd. The compression run takes the 1 dB point at ss and `ss_rc_high`,
1.62 V, -40, 27 and 85 C. The off current is the supply current with `en` low at ff and
`ff_rc_low`, 85 C, at all three supplies. Each figure below is the worst over its points.

| candidate | current at tt (mA) | worst gain (dB) | start-up (ns) | swing (Vpp) | off current (nA) |
|---|---|---|---|---|---|
| psplit, nfet 40, pfet 60, Rref 10 k | 0.87 | 9.25 | 75.0 | 1.02 | 3.3 |
| psplit, nfet 60, pfet 60, Rref 10 k | 0.89 | 9.51 | 75.7 | 0.83 | 4.8 |
| psplit, nfet 30, pfet 80, Rref 10 k | 0.90 | 9.14 | 76.4 | 1.33 | 2.5 |
| psplit, nfet 40, pfet 80, Rref 10 k | 0.92 | 9.50 | 77.1 | 1.32 | 3.3 |

The targets are the binding rows with our margins: at least 9 dB of gain, and 20 % on
the others (at most 2.4 mA, 80 ns and 1.6 uA, at least 0.96 Vpp). The second finalist
misses the swing target. The pick is the first:

| figure | pick | row | margin |
|---|---|---|---|
| gain, worst of 63 points (ss_rc_high, -40 C, 1.62 V) | 9.25 dB | at least 7 dB | 2.25 dB |
| supply current, tt | 0.87 mA | at most 3 mA | 71 % |
| swing at 1 dB compression, worst | 1.02 Vpp | at least 0.8 Vpp | 27 % |
| start-up, worst | 75.0 ns | at most 100 ns | 25 % |
| off current, worst | 3.3 nA | at most 2 uA | large |
| output with `en` low | within 10 uV of vdd | at least vdd - 0.1 V (own row) | |

The pick also meets our aim of 1.0 mA or less at tt. Its series switch is 80 um, its
mirror reference is 6 um, and the gain at tt, 1.8 V, 27 C is 11.6 dB. The gain row is
the pick's tightest constraint, as it must be for the least current.

Forty mismatch draws at the Monte Carlo row's point (tt, 1.62 V, 27 C) give a mean of
10.29 dB and a sigma of 0.13 dB, so mean minus three sigma is 9.90 dB against our 9 dB
target. The kit's process parameters do not vary in these draws, because the kit's
process switch acts per device. That figure is therefore optimistic until the process
draw of the plan exists.

## Planted faults on the pick

| fault | change | row and point | predicted figure | caught |
|---|---|---|---|---|
| halved_nfet | gain nfet 40 to 20 um | gain, all 63 points | worst 8.39 dB (ss_rc_high, 85 C, 1.62 V) | no, 1.39 dB above the row |
| weak_switch | series switch 80 to 8 um | enable_settle, ss and ss_rc_high, 1.62 V, -40 C | final gain 6.77 and 6.47 dB, so no figure | yes |
| weak_switch | series switch 80 to 8 um | gain_mc, tt, 1.62 V, 27 C | mean 6.88 dB, mean minus three sigma 6.60 dB (mismatch only) | yes |

With the mirror bias the stage current is set by Rref, so a halved nfet lowers the worst
gain by only 0.86 dB and stays above the gain row. The gain row cannot catch it.
The fault stays in, listed in `signoff/pending` with this figure, and its LVS entry will
gate when the driver exists. The design is not weakened to catch it. A weak switch
degenerates the nfet's source so much that the final gain falls under the row, so the
start-up bench prints no figure and the row fails, as the plan intends.

## Checks of the study

`make test` runs `tests/sizing_study.tcl`, `tests/sizing_infra.tcl` and
`tests/sizing_transient.tcl`. They include the picker's bounds and orderings, a short
form of the sweep (two sizes at tt), and the two comparisons above. One point's gain is
also compared with a hand calculation from its operating point (psplit, nfet 40, pfet
80, tt). With each gm degenerated by its source resistance and reduced by the coupling
capacitors' share, (gmn + gmp) / abs(gdsn + gdsp + 1/Rf + j w Cout) gave 12.15 dB
against 11.95 dB simulated with the first allowance, and gives 11.81 dB against 11.62 dB
with the corrected one, whose gate wiring and heads the formula includes.

The transient benches were checked on behavioural stand-ins with known answers. A
first-order start-up with a 10 ns time constant gives 22.1 ns against 22.2 ns computed,
and a tanh amplifier's 1 dB swing comes out within 0.2 % of the value computed by
numerical Fourier.
