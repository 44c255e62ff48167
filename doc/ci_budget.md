# CI time budget

CI must end within 60 minutes on a 2-core machine. We measure it by running the whole
CI script in a fresh clone, as a newcomer would, with an empty HOME and only PATH and the
PDK variables set, pinned to two cores:

    env -i PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=... PDK=sky130A taskset -c 0,1 bash .ci/run

The run below was made on 2026-12-23 at commit `705965c`, on the development machine
with the Debian packages already installed. `.ci/run` made its own empty HOME, and
`PYTHON_EXE` was unset, so the pin check ran under Debian's `python3` (KLayout module
0.30.8). Each stage's time is the one `.ci/run`
printed, and the lines under the test stage are the times that signoff printed for its
checks or that we measured for one step alone, on one core.

| stage | what it runs | time |
|---|---|---|
| install | `apt-get update` and the Debian packages (make, tcl, tcllib, mawk, coreutils, patch, klayout) | 3 s |
| tools | checks that Magic, Netgen, ngspice, xschem, KLayout, signoff and the PDK are present | 0 s |
| prims | `make prims`: every variant of the seven primitives (46 cells), netlist and layout | 7 s |
| test | `make test`: the driver's layout and xschem netlist, `make loss`, `make checks`, 469 own tests in twenty scripts, and both sign-off runs | 868 s |
| total | sum of the stages | 878 s |

| part of the test stage | time |
|---|---|
| `make loss` (two `signoff sim` points and 19 decks) | 10 s |
| `make checks` (two ac points, one compression point, two tone transients and one operating point), under `taskset -c 0,1` | 101 s |
| `tests/driver_loss.tcl` (50 cases) | 18 s |
| `tests/driver_tran.tcl` (9 cases, schematic and stand-ins) | 9 s |
| `tests/driver_step_noise.tcl` (13 cases) | 9 s |
| `tests/driver_enable.tcl` (30 cases) | 23 s |
| `tests/driver_leak.tcl` (10 cases, one extracted op point) | 3 s |
| `tests/driver_compare.tcl` (15 cases, stand-ins) | 4 s |
| `tests/driver_mc.tcl` (17 cases, 53 draws of the two-device deck) | 9 s |
| `tests/mc_report.tcl` (22 cases) | 0.1 s |
| driver sign-off, spec: every bench at every point of its rows, and 40 Monte Carlo samples | 395 s |
| driver sign-off, faults: nine entries, each rebuilt and run again on its row | 162 s |

The driver's benches cost, per point on the rc extraction with KLU and one core (from
single runs on the development machine):

| bench | points in the sign-off run | time per point | run length |
|---|---|---|---|
| op | 1 | about 1 s | operating point |
| ac | 63 and 7 stretch corners | about 1.5 s | two sweeps |
| tran | 6 | 66 s at ss, -40 C (75 s beside other runs) | 22 steps of 11.4 ns, 251 ns |
| leak | 10 | under 1 s | operating point |
| enable | 2 | 77 s at ss, 85 s at `ss_rc_high`, 105 MB | 303.6 ns |
| step | 1 | 38 s, 119 MB | 140 ns |
| noise | 1 | 3 s | one frequency |
| mc | 40 samples | about 0.7 s a sample | operating point and one ac point |

The spec therefore costs about 15 core-minutes, nearly all of it in the six compression
and two start-up points. The fault entries add the `weak_switch_enable` entry's two
start-up runs, which stop at a low final gain and take about 26 s each, the
`weak_switch_mc` entry's 40 samples, the `no_hold` entry's four operating points, and
the `spec:gain` entries' 63 ac points each, with a rebuild of the driver per entry. The
whole CI run uses about 15 of its 60 minutes and of the 40 that we aim for. The previous
measurement, at commit `ab33101` before the two checks and the Monte Carlo, took 620 s
with 415 own tests. A run at `2210be3` took 921 s, but other simulations shared its two cores
then, so its stage times are not kept. The last run, at `be9a619`, changed only how files
are read and took 1169 s (prims 9 s, test 1157 s, of which the driver's spec 566 s and
its faults 208 s) on an otherwise idle machine. Every stage was slower by about the same
third, so runs here differ by that much, and the budget keeps room for it. The run at
`04c82fd`, after two small mends of the same kind, took 986 s (prims 10 s, test 973 s,
spec 436 s, faults 156 s) with 470 own tests.
