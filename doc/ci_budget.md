# CI time budget

CI must end within 60 minutes on a 2-core machine. We measure it by running the whole
CI script in a fresh clone, as a newcomer would, with an empty HOME and only PATH, the
PDK variables and CI set, pinned to two cores:

    env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=... PDK=sky130A CI=true taskset -c 0,1 bash .ci/run

The run below was made on 2026-12-22 at commit `a1ae1e6`, on the development machine
with the Debian packages already installed. `PYTHON_EXE` was unset, so the pin check ran
under Debian's `python3` (KLayout module 0.30.8). Each stage's time is the one `.ci/run`
printed.

| stage | what it runs | time |
|---|---|---|
| install | `apt-get update` and the Debian packages (make, tcl, mawk, coreutils, patch, klayout) | 2 s |
| tools | checks that Magic, Netgen, ngspice, KLayout, signoff and the PDK are present | 0 s |
| prims | `make prims`: every variant of the seven primitives (40 cells), netlist and layout | 6 s |
| test | `make test`: 212 own tests in eight scripts and `signoff run signoff/prims.toml` with its two planted faults | 100 s |
| total | sum of the stages | 108 s |

The same commit with `PYTHON_EXE` set, on other cores, also passed. There the pin
check's tests ran under both KLayout modules (0.30.12 and 0.30.8), so they count 214.

The sign-off run takes about half of the test stage: DRC, LVS, RC extraction and LEF of
forty cells, six benches at three corners, and two planted faults, each of which
rebuilds the cells it touches in a copy of the project and runs its check again. Most of
the rest is Magic (the finger, pin and ring checks on every cell and their broken
copies) and ngspice with the kit's models (the hand calculation tests, the short form of
the sizing sweep and two `signoff sim` comparisons). On a machine where the packages
are missing, the install stage also downloads them, which the run above did not
exercise. The full sizing study (`make sizing`) is not part of CI.

Nearly all of the budget is still free. The driver's sign-off run and its planted faults
will start a few hundred ngspice processes, so this table is measured again when they
land. On this machine an ngspice run loads the kit's models in well under a second (the
sizing study runs 63 decks of 164 candidates in under two minutes on eight cores), not
the 4.5 s that the plan assumed.
