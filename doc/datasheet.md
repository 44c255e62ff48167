# The driver's CACE datasheet

`cace/txdriver.yaml` is the driver's datasheet in CACE's format (CACE 2.13, datasheet
format 5.2). It holds one parameter for every row of `signoff/txdriver.limits.toml`,
binding and stretch, with the row's name, figure, bound, unit, corners, temperatures,
supplies and samples. `tests/datasheet.tcl` fails on any difference between the two
files (DR6), so a limit can only ever be written once, in the lock.

## Testbenches

Each parameter runs an xschem testbench in `cace/templates/`, one for each signoff bench
(op, ac, tran, leak, enable, step, noise and mc). A testbench places the driver's symbol
`xschem/txdriver.sym`, which `xschem/symbol.tcl` writes from the schematic's ports, and
draws the bench's sources and load. Its code block includes the bench's control file from
`benches/control/`, the same file that signoff's deck includes, so each measurement is
written once. The code after that file only rescales the printed figures to SI units,
which CACE expects, and writes them for CACE. `tests/cace.tcl` checks that every
testbench draws exactly its deck's circuit, includes its own control file and writes as
many columns as the datasheet reads.

The models come from `build/cace/corners/`, where `cace/corners.tcl` writes signoff's
header for each corner of the lock, so that `ss_rc_high` and `ff_rc_low` pair the
transistor corner with the passives' corner as signoff does. Every ngspice run reads
`cace/spiceinit`, which sets the kit's `hsa` mode and one thread (DR17).

The Monte Carlo testbench needs its process draw before ngspice reads the models. xschem
therefore runs `cace/draw.tcl` while it writes the netlist, through a `tcleval` code
block, and the script draws the process terms exactly as `benches/mc.tcl` does for
signoff, with the sample number as the seed. The sample's mismatch seed is the sample
number too, so CACE's 40 samples are signoff's 40 samples. `cace/scripts/three_sigma.py`
gives the mean minus three sigma, with the sample standard deviation (n - 1).

## Running it

`make datasheet` installs CACE 2.13.0 into `build/cace/venv`, runs the whole datasheet on
the schematic and then on CACE's own rc extraction (`--source rcx`: Magic's flat
extraction with `extresist`), and writes into `build/datasheet/` CACE's summary of each
run (`summary_schematic.md`, `summary_rcx.md`) and `columns.md`, the table below. It reads
signoff's figures from the last `make signoff`. At 7856fdc it took 3 min 6 s on the
development machine's eight cores: 23 s of simulation on the schematic, 2 min 34 s on the
layout, and the rest in netlisting and Magic's extraction.

CACE's own summary shows the area as 0.000 um2. CACE reads no prefix in `um2`, the lock's
unit, and prints the square metres that Magic gives it. `columns.md` converts it.

## Figures

The table gives each row's worst figure on the schematic and on CACE's extraction, and
signoff's figure at the layout's worst point. A stretch row has no worst, so it shows
its least and greatest figure where they differ. The runs are `make datasheet` and
`make signoff` at 7856fdc.

| row | unit | limit | schematic | at | CACE's extraction | at | signoff there |
|---|---|---|---|---|---|---|---|
| gain | dB | at least 7 | 10.33 | ss_rc_high, -40 C, 1.62 V | 8.491 | ss_rc_high, -40 C, 1.62 V | 8.732 |
| supply_current | mA | at most 3 | 0.9195 | tt, 27 C, 1.8 V | 0.8993 | tt, 27 C, 1.8 V | 0.8623 |
| swing_1db | V | at least 0.8 | 1.082 | ss, -40 C, 1.62 V | 0.866 | ss, -40 C, 1.62 V | 0.9866 |
| off_current | uA | at most 2 | 0.00328 | ff_rc_low, 85 C, 1.98 V | 0.003889 | ff_rc_low, 85 C, 1.98 V | 0.003847 |
| enable_settle | ns | at most 100 | 73.57 | ss_rc_high, -40 C, 1.62 V | 77.85 | ss_rc_high, -40 C, 1.62 V | 80.71 |
| gain_mc | dB | at least 7 | 10.80 | tt, 27 C, 1.62 V | 9.003 | tt, 27 C, 1.62 V | 9.227 |
| s11 | dB | stretch | -0.6656 | ff_rc_low, 27 C, 1.8 V | -0.6423 | ff_rc_low, 27 C, 1.8 V | -0.6544 |
| s11 | dB | stretch | -0.5198 | ss_rc_high, 27 C, 1.8 V | -0.5044 | ss_rc_high, 27 C, 1.8 V | -0.5286 |
| bandwidth | MHz | stretch | 506.7 | ss_rc_high, 27 C, 1.8 V | 418.4 | ss_rc_high, 27 C, 1.8 V | 435.0 |
| bandwidth | MHz | stretch | 972.0 | ff_rc_low, 27 C, 1.8 V | 802.3 | ff_rc_low, 27 C, 1.8 V | 828.2 |
| output_noise | nV/rtHz | stretch | 7.361 | tt, 27 C, 1.8 V | 6.217 | tt, 27 C, 1.8 V | 6.794 |
| supply_step | ns | stretch | 17.86 | tt, 27 C, 1.8 V | 21.43 | tt, 27 C, 1.8 V | 21.43 |
| area | um2 | stretch | | | 2484 | | 2484 |

Every binding row passes in both CACE runs. The worst points agree with signoff's, and the
gain at its worst point differs from signoff's by 0.24 dB, inside the 0.3 dB we allow
between the two extractions.

## Where the two extractions differ

The supply current differs by 4.3 %. Both netlists hold the same devices: with every
wiring resistor of either netlist set to 1 mOhm, both give 0.9302 mA at tt. The
difference therefore lies in the wiring. signoff's rc extraction splits every net, while
the extraction that CACE runs keeps the nfet source net `sn`, the gate nets `gn` and
`gp`, the bias net and `rs` whole (292, 139, 159, 20 and 3 resistors in signoff's
netlist, none in CACE's). Shorting those five nets in signoff's netlist raises its
current from 0.8623 to 0.8764 mA, and its supply wiring costs a further 2.8 %. signoff's
netlist is the more complete of the two, and its figure is the signed-off one.

The swing at ss, -40 C differs by 12 % (0.866 V against 0.987 V), although the row holds
in both. The two netlists agree on every coupling capacitance between the driver's nets
to the tenth of a femtofarad, but not on the capacitance to the substrate (vss) of the
three nets that run to the pins: 105 fF against 20 fF on `in`, 33 fF against 5 fF on
`out` and 18 fF against 11 fF on `en` (CACE's netlist first). A hand estimate for `in`,
whose geometry is mostly the met3 bottom plates of the two 22 um MIM capacitors, gives
968 um2 at 12.4 aF/um2 and 176 um of edge at 41 aF/um from the kit's Magic technology
file, about 19 fF, which is signoff's figure. So the extraction that CACE runs, Magic's
flat extraction, appears to count several times the substrate capacitance of these
nets, most likely around the MIM capacitors. Adding the difference to signoff's netlist
as 29 fF from `out` and 85 fF from `in` to ground lowers its swing from 0.987 to 0.922 V,
so the extra capacitance explains about half of the swing difference, and the rest is not
traced. The same capacitance lowers CACE's gain and bandwidth. signoff's figures are the
signed-off ones; CACE's post-layout column is the more pessimistic.

## Agreement with signoff on the schematic

At one point of every bench, CACE's schematic figure and `signoff sim --schematic` at
7856fdc agree to the digits printed. This checks the rescaling in every testbench.

| bench | point | CACE | signoff |
|---|---|---|---|
| ac | tt, 27 C, 1.8 V | 12.7826 dB, S11 -0.591146 dB, 698.509 MHz | 12.783 dB, -0.59115 dB, 698.51 MHz |
| op | tt | 0.919461 mA | 0.91946 mA |
| tran | ss, -40 C, 1.62 V | 1.082 V | 1.0815 V |
| leak | ff, 85 C, 1.98 V | 3.280 nA | 3.2801 nA |
| enable | ss, -40 C, 1.62 V | 57.14 ns | 57.139 ns |
| step | tt | 17.856 ns | 17.856 ns |
| noise | tt | 7.36082 nV/rtHz | 7.3608 nV/rtHz |
| mc | tt, 1.62 V, 40 samples | 10.802 dB | 10.80243 dB |

CI runs CACE once, on the supply current at tt on the schematic (`make cace_ci`), and
`tests/cace.tcl` holds that figure to signoff's within 0.5 %.
