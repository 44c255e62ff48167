# CI time budget

CI must end within 60 minutes on a 2-core machine. We measure it by running the whole
CI script in a fresh clone, as a newcomer would, with an empty HOME and only PATH and the
PDK variables set, pinned to two cores:

    env -i PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=... PDK=sky130A taskset -c 0,1 bash .ci/run

The run below was made on 2026-12-23 at commit `385aa1e`, on the development machine
with the Debian packages already installed. `.ci/run` made its own empty HOME, and
`PYTHON_EXE` was unset, so the pin check ran under Debian's `python3` (KLayout module
0.30.8). Each stage's time is the one `.ci/run`
printed, and the lines under the test stage are the times that signoff printed for its
checks or that we measured for one step alone under `taskset -c 0,1`.

| stage | what it runs | time |
|---|---|---|
| install | `apt-get update` and the Debian packages (make, tcl, mawk, coreutils, patch, klayout) | 3 s |
| tools | checks that Magic, Netgen, ngspice, xschem, KLayout, signoff and the PDK are present | 0 s |
| prims | `make prims`: every variant of the seven primitives (46 cells), netlist and layout | 7 s |
| test | `make test`: the driver's layout and xschem netlist, `make loss`, 353 own tests in thirteen scripts, and both sign-off runs | 301 s |
| total | sum of the stages | 311 s |

| part of the test stage | time |
|---|---|
| `make loss` (two `signoff sim` points and 19 decks), measured alone | 10 s |
| `tests/driver_loss.tcl` (50 cases, three runs of the breakdown), measured alone | 18 s |
| `tests/driver_benches.tcl` (5 cases on stand-ins), measured alone | 0.1 s |
| driver sign-off, spec: op at tt, ac at 63 points of the gain row and 7 stretch corners | 49 s |
| driver sign-off, faults: four new entries (`halved_nfet` and `open_feedback`, each `lvs` and `spec:gain`) and the two earlier ones | 100 s |

The ac bench costs about 1.5 core-seconds a point on the rc extraction with KLU, so the
gain row's 63 points take about 50 s on two cores, and each `spec:gain` fault entry the
same again after its rebuild. The previous measurement, at commit `aaf7aff` before the
ac bench, took 156 s with 297 own tests.

Most of the budget is still free. The driver's remaining benches (tran, leak, enable, mc
with 40 samples) and their planted faults will start a few hundred more ngspice runs on
the extracted netlist of about 5,200 resistors, and the transients cost far more per run
than the ac bench, so this table is measured again when they land. On this machine an ngspice run loads the kit's models in well
under a second, not the 4.5 s that the plan assumed.
