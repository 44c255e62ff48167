# lestra-cells

A transmit pre-driver for the 1395-1400 MHz WMTS band on sky130A, and the Magic Tcl
layout primitives it is assembled from. Later RF blocks (a step attenuator, a VGA and a
passive mixer) reuse the same primitives. Every layout and netlist is generated from the
sources here: parameter files, Magic Tcl generators and ngspice benches.

## Set-up

Two commands do everything, from the project's root:

| command | what it does |
|---|---|
| `make` | the main job: builds every primitive variant and the driver, and runs both sign-offs |
| `make test` | builds what is missing, runs the project's tests and the sign-off runs |

`make prims` builds the primitives alone, `make driver` the driver's layout and its netlist
from the xschem schematic, and `make clean` removes `build/`. `make pictures` redraws the
schematic and layout pictures in `doc/` (committed, outside CI). `make sizing`
runs the driver's sizing study (a few minutes on eight cores, outside CI) and rewrites
`sizing/pick.tcl` when a finalist meets every target. `make loss` breaks the driver's
gain loss from schematic to layout down by kind of parasitic at the gain row's worst
point, and `make test` runs it first. `make checks` runs our two checks of the extracted
driver (the ac gain against a transient tone, and the compression point against a tanh
model), and `make test` runs it too. `make mc300` runs 300 Monte Carlo samples of the
driver at the `gain_mc` row's point (outside CI, about a minute on eight cores) and writes
their statistics and gain histogram into `build/mc300/`. `make datasheet` installs CACE
2.13.0 into a virtual environment under `build/cace/`, runs the whole CACE datasheet
`cace/txdriver.yaml` on the schematic and then on CACE's own rc extraction, and writes
CACE's summaries and a table of both columns beside signoff's figures into
`build/datasheet/` (outside CI, after `make signoff`; `doc/datasheet.md` has its figures).
`make test` runs CACE once, on the supply current at tt on the schematic.
`tclsh runner/run.tcl` runs the same datasheet with plain ngspice where CACE is absent,
on the schematic or on a netlist given with `--netlist`, and prints each figure beside
its limit (its options are listed at the head of the script). `make crossings`
runs it on signoff's rc extraction at the crossings of the ranges (outside CI,
`doc/crossings.md`), `make extraction_table` writes every point of every row on the
schematic beside signoff's figure on the extraction into `build/extraction/table.md`
(after `make signoff`), and `make cace_points` rewrites the fixture of CACE's figures that
the runner's test compares with. `make model` compiles the Verilog-A model
`models/txdriver.va` with OpenVAF into `build/models/` and compares it with the extracted
driver, `make model_fit` refits it from the extraction (outside CI, after
`make crossings`), and `make symbol` rewrites `xschem/txdriver.sym` from the schematic's
ports. CI runs
`.ci/run`, which installs the Debian packages it uses, runs `make test` with an empty
HOME, and prints each stage's time and the pending list.

## Tools

The project needs these on PATH, with `PDK_ROOT` pointing at a tree that holds sky130A
(`PDK` defaults to `sky130A`). `.ci/run` installs the Debian packages among them (make,
tcl, tcllib, patch, KLayout, Python's venv and tkinter) and checks that the others are present:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, the specification) |
| Magic | drawing the layouts and writing mag, GDS and LEF |
| xschem | the driver's schematic, netlisted in batch with the kit's xschemrc |
| Netgen, KLayout, ngspice | called by `signoff` for LVS, DRC and simulation |
| OpenVAF | compiling the driver's Verilog-A model |
| tclsh 8.6, GNU make | the generators, the netlister, the sizing study and the tests |
| Python 3 with KLayout's `klayout` module | the pin check (`prims/pin_check.py`), its tests and the layout picture |
| patch | the tests' broken copies of our own checks |
| tcllib | `math::statistics` for the Monte Carlo report (`driver/mc_report.tcl`), and `yaml` for reading the CACE datasheet |
| gnuplot | the sizing study's plots and the Monte Carlo histogram (`make sizing` and `make mc300` only) |
| Python 3 with venv and tkinter | CACE 2.13.0, which `make` installs from PyPI into `build/cace/venv` (`CACE_PYTHON` names the interpreter) |

Our KLayout scripts run under `$PYTHON_EXE` where it is set, and under `python3` from
PATH otherwise. That choice is made in one place, `prims/python.tcl`, which stops with a
plain message when the interpreter cannot import `klayout.db`. Debian's klayout package
gives `python3` an older module (0.30.8 here) than the one beside `$PYTHON_EXE`
(0.30.12), so the pin check's tests run it under every Python on PATH that has a module.

`signoff run signoff/prims.toml` judges the primitives and `signoff run signoff/txdriver.toml`
the driver. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, the one list of what is not met or not built yet.

## Layout

| folder | contents |
|---|---|
| `params/` | a parameter file per primitive: defaults, ranges, pin layers and named variants |
| `prims/` | the Magic Tcl generators, the shared rules and drawing procedures, the netlister and the finger, pin and ring checks |
| `driver/` | the driver's instance parameters, its layout assembly in Magic Tcl, the plate check, the loss breakdown and the picture script |
| `xschem/` | the driver's schematic, its batch netlisting, the generated symbol with its generator and check, and a testbench that places the symbol |
| `models/` | the driver's Verilog-A model, generated with its fitted figures by the scripts beside it |
| `benches/` | the ngspice decks that `signoff` runs, each with its measurement in `benches/control/` |
| `cace/` | the CACE datasheet, its xschem testbenches (which include the same measurement files), the check against the locked limits and the report of both columns |
| `sizing/` | the sizing study: candidate circuits, the reader of the limits files, corner headers, the picker and the pick |
| `runner/` | the pool of parallel ngspice runs that every tool of ours shares, and the runner of the datasheet |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | the project's test scripts, which share `harness.tcl`, their inputs and deliberate test bugs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | short reports, the CI time budget and the design-review table |

Each variant `V` of a primitive `P` becomes the cell `P_V`. `make prims` writes its
`P_V.mag`, `P_V.gds`, `P_V.lef` and `P_V.spice` into `build/prims/`, and `signoff` writes
its reports into `build/signoff/`. Nothing under `build/` is committed.

The limits in `signoff/*.limits.toml` are the specification's and are copied unchanged
from the project's lock.
