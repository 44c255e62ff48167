# CI time budget

CI must end within 60 minutes on a 2-core machine. We measure it by running the whole
CI script in a fresh clone, pinned to two cores:

    taskset -c 0,1 env CI=true bash .ci/run

The run below was made on 2026-12-22 at commit `1553d32`, on the development machine
with the Debian packages already installed. Each stage's time is the one `.ci/run`
printed.

| stage | what it runs | time |
|---|---|---|
| install | `apt-get update` and the Debian packages (make, tcl, mawk, coreutils, klayout) | 3 s |
| tools | checks that Magic, Netgen, ngspice, KLayout, signoff and the PDK are present | 0 s |
| prims | `make prims`: nine pd_switch and five inv_cc variants, netlist and layout | 3 s |
| test | `make test`: 100 own tests in four scripts and `signoff run signoff/prims.toml` | 37 s |
| total | sum of the stages | 43 s |

About a third of the test stage is the sign-off run, which covers fourteen cells with
DRC, LVS, RC extraction, LEF, and the switch, inverter and gate benches at three
corners. Most of the rest is ngspice with the kit's models: the hand calculation tests,
the short form of the sizing sweep and two `signoff sim` comparisons. On a machine where
the packages are missing, the install stage also downloads them, which the run above did
not exercise. The full sizing study (`make sizing`) is not part of CI.

Nearly all of the budget is still free. The driver's sign-off run and its planted faults
will start a few hundred ngspice processes at about 4.5 s of model loading each, so this
table is measured again when they land.
