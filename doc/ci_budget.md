# CI time budget

CI must end within 60 minutes on a 2-core machine. We measure it by running the whole
CI script in a fresh clone, as a newcomer would, with an empty HOME and only PATH, the
PDK variables and CI set, pinned to two cores:

    env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=... PDK=sky130A CI=true taskset -c 0,1 bash .ci/run

The run below was made on 2026-12-22 at commit `aaf7aff`, on the development machine
with the Debian packages already installed. `PYTHON_EXE` was unset, so the pin check ran
under Debian's `python3` (KLayout module 0.30.8). Each stage's time is the one `.ci/run`
printed.

| stage | what it runs | time |
|---|---|---|
| install | `apt-get update` and the Debian packages (make, tcl, mawk, coreutils, patch, klayout) | 2 s |
| tools | checks that Magic, Netgen, ngspice, xschem, KLayout, signoff and the PDK are present | 0 s |
| prims | `make prims`: every variant of the seven primitives (46 cells), netlist and layout | 8 s |
| test | `make test`: the driver's layout and xschem netlist, 297 own tests in eleven scripts, `signoff run signoff/prims.toml` and `signoff run signoff/txdriver.toml`, each with two planted faults | 146 s |
| total | sum of the stages | 156 s |

The previous measurement, at commit `a1ae1e6` before the driver existed, took 108 s with
212 own tests.

The primitives' sign-off run takes about 40 % of the test stage: DRC, LVS, RC extraction
and LEF of 46 cells, six benches at three corners, and two planted faults, each of which
rebuilds the cells it touches in a copy of the project and runs its check again. The
driver's sign-off run adds about 25 s, most of it its two planted faults, which rebuild
the primitives and the driver in a copy. Its only bench so far is the operating point at
tt. Most of the rest is Magic (the finger, pin, ring and plate checks on every cell, the
driver and their broken copies) and ngspice with the kit's models (the hand calculation
tests, the short form of the sizing sweep and the `signoff sim` comparisons). On a
machine where the packages are missing, the install stage also downloads them, which the
run above did not exercise. The full sizing study (`make sizing`) is not part of CI.

Nearly all of the budget is still free. The driver's remaining benches (ac at 63 points,
tran, leak, enable, mc with 40 samples) and their planted faults will start a few hundred
ngspice runs on an extracted netlist of about 5,300 resistors, so this table is measured
again when they land. On this machine an ngspice run loads the kit's models in well
under a second, not the 4.5 s that the plan assumed.
