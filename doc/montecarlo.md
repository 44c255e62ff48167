# Monte Carlo of the driver

The driver's gain at 1.4 GHz depends on its stage current, which the res_high_po
reference resistor and the two gain fets set, so the process and mismatch spread of those
devices spreads the gain. The `gain_mc` row asks for a mean minus three sigma of at least
7 dB over 40 fixed-seed samples at tt, 1.62 V and 27 C on the extracted driver, and our own
target is 9 dB. Every sample draws the kit's process terms and the device mismatch
together. `make mc300` runs 300 samples at the same point outside CI, which gives a
steadier sigma than the row's 40 and shows the tail of the distribution.

## Method

signoff runs the `gain_mc` row on a `command` bench, `benches/mc.tcl`, once per sample
with the sample's seed. signoff's header turns the kit's mismatch on and seeds it, but it
leaves the kit's process switch off, and a deck cannot draw the process terms once a
sample by itself. ngspice draws a top-level `agauss` parameter anew at every reference,
`alterparam` stops on every kit term written as a nominal plus a Monte Carlo tail, and a
later `.param` does not override the kit's line. So the script writes the sample's own
copies of the four kit files that hold process terms (the fet, resistor and capacitor
parameter files and `models_global.spice`), with every term set to a value drawn from
the seed, and runs `benches/mc.sp` (gain at 1.4 GHz and supply current) on the header
with the copies in place of the kit's files. We chose this over `alterparam` and `alter`
on each resistor and capacitor, because the copies reach every term as the kit writes it
and need no instance names of the extraction. The draws come from splitmix64 seeded
with the sample's seed, through Box-Muller, and each sample folder keeps them in
`draws.txt`.

The terms and their sigmas are listed in `benches/process.list`, which
`benches/process_list.tcl` writes from the kit's files. Three gaps in the kit's text are
filled there. The res_high_po sheet resistance, the MIM density and the junction terms
are written as `GAUSS(0, r, 1)`, which is always zero, so they are read as r times the
nominal (3.5 % for the sheet resistance, 2.7 % for the MIM density). The fets' Vth
process sigmas appear only in the commented statistics block of `models_global.spice`
(6 mV for the nfet, 9 mV for the pfet). The `EXP(AGAUSS(0, s, 1))` terms add about one
to their nominal as written, and they are drawn as the nominal times exp(s z). Gate
oxide thickness is not varied, because the models comment out its delta.

`tests/driver_mc.tcl` runs two of each device that sets the gain (nfet, pfet,
res_high_po segment and MIM capacitor) in one deck through the same script. With
mismatch off the two are equal within a sample and differ between seeds, and with
mismatch on they differ. Over 40 seeds every drawn term spreads by the kit's sigma
within 35 %, and the simulated resistor and capacitor by 3.5 and 2.7 %. A list without
the sheet resistance, the MIM density or either Vth term fails the sample, and so does
a warning or error line in its ngspice log, because signoff voids such a run.

## Results

The 300-sample figures come from `make mc300` at commit `4232bbd`, which runs
`signoff sim signoff/txdriver.toml mc --samples 300` and `tclsh driver/mc_report.tcl` on
its `spec/mc` folder. It took 56 s on eight cores, about 0.7 s of one core a sample. The
40-sample figures are those of the row in `signoff run signoff/txdriver.toml` at the
same commit, which runs seeds 1 to 40. They are also the first 40 seeds of the
300-sample run, and every one of them printed the same gain and current in both runs.

To see what the process draw itself does, `make mc300` also runs `benches/mc.sp` on
signoff's own header and extracted cells of each of the 300 samples
(`driver/mc_mismatch.tcl`). That header holds the kit's parameter files unchanged, so
the process terms stay at their typical values and only the mismatch is drawn. The
sizing study's figure is its mismatch-only draw on the schematic with the layout
allowance (`make sizing` at `90a1c93`, see `doc/sizing.md`).

| run | netlist | draw | samples | gain mean | gain sigma | mean minus 3 sigma | least gain (seed) | current mean | current sigma |
|---|---|---|---|---|---|---|---|---|---|
| sizing study | schematic with allowance | mismatch | 40 | 10.29 dB | 0.13 dB | 9.90 dB | not recorded | not recorded | not recorded |
| mismatch only | extracted | mismatch | 300 | 9.97 dB | 0.138 dB | 9.56 dB | 9.51 dB (155) | 0.643 mA | 0.018 mA |
| `gain_mc` row | extracted | process and mismatch | 40 | 9.97 dB | 0.246 dB | 9.23 dB | 9.51 dB (39) | 0.643 mA | 0.035 mA |
| `mc300` | extracted | process and mismatch | 300 | 9.96 dB | 0.208 dB | 9.33 dB | 9.21 dB (267) | 0.643 mA | 0.031 mA |

Sigma is the sample standard deviation (n - 1). The 300-sample mean minus three sigma,
9.335 dB, is also the figure that signoff printed for the same run. On its own 40
samples the row passes with 2.23 dB to spare. Our 9 dB target is met by 0.23 dB on the
row's 40 samples and by 0.33 dB on 300. A sigma taken from 40 samples is only known to
about 11 %, so the row's wider spread (0.246 against 0.208 dB) is within what its sample
count allows.

The gain histogram of the 300 samples, drawn by `driver/mc_report.tcl` with gnuplot
into `build/mc300/histogram.png` in the same run and copied here:

![Gain histogram of the 300 samples](montecarlo_histogram.png)

| gain (dB) | samples |
|---|---|
| 9.215 to 9.294 | 1 |
| 9.294 to 9.372 | 0 |
| 9.372 to 9.451 | 0 |
| 9.451 to 9.530 | 5 |
| 9.530 to 9.608 | 4 |
| 9.608 to 9.687 | 19 |
| 9.687 to 9.766 | 28 |
| 9.766 to 9.844 | 34 |
| 9.844 to 9.923 | 34 |
| 9.923 to 10.002 | 50 |
| 10.002 to 10.080 | 37 |
| 10.080 to 10.159 | 41 |
| 10.159 to 10.238 | 19 |
| 10.238 to 10.316 | 18 |
| 10.316 to 10.395 | 6 |
| 10.395 to 10.474 | 2 |
| 10.474 to 10.552 | 0 |
| 10.552 to 10.631 | 2 |

## What the process draw changes

On the extracted driver the process draw leaves the mean gain where it was (9.96 against
9.97 dB) and widens the spread from 0.138 to 0.208 dB, so mean minus three sigma falls by
0.22 dB, from 9.56 to 9.33 dB. Taken in quadrature, the process part alone is about
0.16 dB of sigma. The supply current's sigma rises in the same way, from 0.018 to
0.031 mA. Note that the two runs share seeds but not draws (their gains per seed are
uncorrelated), so they are compared as distributions.

Against the sizing study's 9.90 dB the 300-sample figure is 0.57 dB lower. Of that,
0.33 dB is the mean, which the extraction puts lower than the study's layout allowance
predicted, and 0.23 dB is the wider spread. The mismatch spread itself agrees with the
study (0.138 against 0.13 dB).

Over the 300 samples the gain follows the supply current closely (correlation 0.99). The
process terms that move it most are the pfet threshold, the res_high_po sheet resistance,
the poly CD and the nfet threshold, whose standard draws correlate with the gain by 0.48,
-0.44, -0.36 and -0.28. These correlations were computed once from each sample's
`draws.txt` of the same run, outside the report tool. The least sample, seed 267 at
9.21 dB, is 3.6 sigma under the mean and also has the run's least current (0.545 mA). Its
pfet threshold is drawn at -2.1 sigma, and its poly CD, nfet threshold and sheet
resistance all lie on the side of less current.

## Planted fault

The planted fault `weak_switch` cuts the gain stage's series switch to a tenth of its
width in the schematic and the layout. Its `spec:gain_mc` entry (`weak_switch_mc`) is
caught: on a copy of the project with the patch applied, the 40 samples give 6.23 to
6.83 dB, a sigma of 0.158 dB and a mean minus three sigma of 6.12 dB, against the 7 dB
row (`signoff sim signoff/txdriver.toml mc` in that copy at commit `03dcf8f`). The sizing
study had predicted 6.60 dB on the schematic.
