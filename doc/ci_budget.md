# CI time budget

CI must end within 60 minutes on a 2-core machine. We measure it by running the whole
CI script in a fresh clone, as a newcomer would, with an empty HOME and only PATH and the
PDK variables set, pinned to two cores:

    env -i PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=... PDK=sky130A taskset -c 0,1 bash .ci/run

The run below was made on 2026-12-23 at commit `da84c06`, on the development machine
with the Debian packages already installed and no other work running. `.ci/run` made
its own empty HOME, and `PYTHON_EXE` was unset, so the pin check ran under Debian's
`python3` (KLayout module 0.30.8) and CACE under Debian's Python 3.13. Each stage's time
is the one `.ci/run` printed. The lines under the test stage are the times that signoff
printed for its checks, or that we measured for one script alone on the same machine.

| stage | what it runs | time |
|---|---|---|
| install | `apt-get update` and the Debian packages (make, tcl, tcllib, mawk, coreutils, patch, klayout, python3, python3-venv, python3-tk) | 4 s |
| tools | checks that Magic, Netgen, ngspice, xschem, KLayout, OpenVAF, signoff and the PDK are present | 0 s |
| prims | `make prims`: every variant of the seven primitives (46 cells), netlist and layout | 10 s |
| cace | `make cace_ci`: the driver's netlist, CACE 2.13.0 installed from PyPI into `build/cace/venv`, the corner models, and one CACE run of the supply current at tt on the schematic | 22 s |
| test | `make test`: `make loss`, `make checks`, the CACE run again (4 s with the environment in place), the model's compilation, 639 own tests in 25 scripts, and both sign-off runs | 1196 s |
| total | sum of the stages | 1232 s |

| part of the test stage | time |
|---|---|
| `make loss` (two `signoff sim` points and 19 decks) | 10 s |
| `make checks` (two ac points, one compression point, two tone transients and one operating point), under `taskset -c 0,1` | 101 s |
| `tests/datasheet.tcl` (86 cases, no simulation) | 5 s |
| `tests/cace.tcl` (20 cases, eight testbench netlists and one `signoff sim` point) | 4 s |
| `tests/runner.tcl` (14 cases, the runner on the schematic) | 6 s |
| `tests/model.tcl` (17 cases, the benches on the Verilog-A model) | 4 s |
| `tests/views.tcl` (16 cases, the symbol check and three runs of its testbench) | 3 s |
| `tests/driver_loss.tcl` (50 cases) | 18 s |
| `tests/driver_tran.tcl` (9 cases, schematic and stand-ins) | 9 s |
| `tests/driver_step_noise.tcl` (13 cases) | 9 s |
| `tests/driver_enable.tcl` (30 cases) | 23 s |
| `tests/driver_leak.tcl` (10 cases, one extracted op point) | 3 s |
| `tests/driver_compare.tcl` (16 cases, stand-ins) | 4 s |
| `tests/driver_mc.tcl` (17 cases, 53 draws of the two-device deck) | 9 s |
| `tests/mc_report.tcl` (22 cases) | 0.1 s |
| driver sign-off, spec: every bench at every point of its rows, and 40 Monte Carlo samples | 560 s |
| driver sign-off, faults: nine entries, each rebuilt and run again on its row | 243 s |

The CACE stage is mostly pip: creating the environment and installing CACE took about
15 s here, and the CACE run itself, with xschem's netlists of the driver and of the
testbench, about 4 s.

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
whole CI run uses about 21 of its 60 minutes and of the 40 that we aim for.

Runs on this machine differ by a third or more from one to the next, mostly in the two
sign-off stages: the same tests took 1166 s at `7694261` and 784 s at `0738183`, both on
an otherwise idle machine. Earlier runs, all green:

| commit | what it added | install | prims | cace | test | total | own tests | spec | faults |
|---|---|---|---|---|---|---|---|---|---|
| `ab33101` | before the two checks and the Monte Carlo | 3 s | 7 s | | 610 s | 620 s | 415 | | |
| `705965c` | the two checks and the Monte Carlo | 3 s | 7 s | | 868 s | 878 s | 469 | 395 s | 162 s |
| `be9a619` | one reader of files and figures | 3 s | 9 s | | 1157 s | 1169 s | 470 | 566 s | 208 s |
| `04c82fd` | two small mends | 3 s | 10 s | | 973 s | 986 s | 470 | 436 s | 156 s |
| `d2a89f1` | the CACE datasheet | 3 s | 8 s | 20 s | 1121 s | 1152 s | 583 | 549 s | 201 s |
| `123d04f` | the runner and the crossings | 3 s | 10 s | 23 s | 1095 s | 1131 s | 597 | 510 s | 182 s |
| `da84c06` | the model and the views | 4 s | 10 s | 22 s | 1196 s | 1232 s | 639 | 560 s | 243 s |
| `7694261` | text only since `da84c06` | 3 s | 13 s | 28 s | 1166 s | 1210 s | 639 | 531 s | 169 s |
| `0738183` | one limits reader, deck editor and kit header | 2 s | 7 s | 17 s | 784 s | 810 s | 639 | 344 s | 130 s |

The runs at `d2a89f1` and `123d04f` shared the machine with simulations on its other six
cores, which is within the spread above. A run at `2210be3` (921 s) shared its two cores
with other simulations, so its stage times are not kept. A run at `cf39539` failed in
the test stage after 214 s, because the deliberate test bug
`tests/cases/pool_without_hsa.patch` no longer applied to the pool's new `.spiceinit`
procedure, and `da84c06` mends the patch.

Outside CI, on the development machine's eight cores: `make datasheet` took 3 min 6 s at
`7856fdc` (23 s of simulation on the schematic, 2 min 34 s on CACE's extraction),
`make crossings` 4 min 4 s at `ef76917`, `make extraction_table` 26 s on six of them, and
`tclsh models/figures.tcl` 97 s with two workers (tran 83 s and enable 97 s on the
extraction).
