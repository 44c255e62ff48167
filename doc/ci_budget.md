# CI time budget

CI must end within 60 minutes on a 2-core machine. We measure it by running the whole
CI script in a fresh clone, pinned to two cores:

    taskset -c 0,1 env CI=true bash .ci/run

The run below was made on 2026-12-22 at commit `9e943a4`, on the development machine
with the Debian packages already installed. Each stage's time is the one `.ci/run`
printed.

| stage | what it runs | time |
|---|---|---|
| install | `apt-get update` and the Debian packages (make, tcl, mawk, coreutils, klayout) | 3 s |
| tools | checks that Magic, Netgen, ngspice, KLayout, signoff and the PDK are present | 0 s |
| prims | `make prims`: every variant of the seven primitives (40 cells), netlist and layout | 8 s |
| test | `make test`: 194 own tests in eight scripts and `signoff run signoff/prims.toml` with its two planted faults | 122 s |
| total | sum of the stages | 133 s |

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
