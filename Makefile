# lestra-cells: `make` builds every view and signs off, `make test` runs the
# project's tests and the sign-off runs.

PDK ?= sky130A
export PDK

PARAMS := $(sort $(wildcard params/*.tcl))
PRIM_TOOLS := prims/build.tcl prims/params.tcl prims/netlist.tcl prims/kit.tcl prims/rules.tcl prims/draw.tcl prims/row.tcl

.PHONY: all prims driver pictures signoff sizing loss checks mc300 cace_ci datasheet cace_points crossings extraction_table model model_fit symbol test clean

all: prims driver signoff

# One rule per primitive variant, generated from the parameter files
ifneq ($(MAKECMDGOALS),clean)
include build/prims/cells.mk
endif

build/prims/cells.mk: $(PARAMS) prims/params.tcl
	@mkdir -p $(@D)
	tclsh prims/params.tcl cells $(PARAMS) > $@.list
	awk '{ printf "PRIM_CELLS += %s\nbuild/prims/%s.gds: %s prims/%s.tcl $$(PRIM_TOOLS)\n\ttclsh prims/build.tcl %s %s build/prims\n", $$1, $$1, $$2, $$4, $$2, $$3 }' $@.list > $@
	rm -f $@.list

PRIM_GDS := $(addprefix build/prims/,$(addsuffix .gds,$(PRIM_CELLS)))

prims: $(PRIM_GDS)

# The driver: layout from the primitive cells, netlist from the schematic
driver: build/driver/txdriver.gds build/driver/txdriver.spice

build/driver/txdriver.gds: driver/build.tcl driver/params.tcl driver/txdriver.tcl driver/txdriver.params prims/kit.tcl $(PRIM_GDS)
	tclsh driver/build.tcl build/driver

build/driver/txdriver.spice: xschem/txdriver.sch xschem/netlist.sh xschem/setup.sh xschem/xschemrc
	bash xschem/netlist.sh build/driver

# The pictures in doc/txdriver.md, committed with their generators
pictures: driver
	bash xschem/picture.sh
	tclsh driver/picture.tcl build/driver/txdriver.gds doc/txdriver_layout.png

signoff: prims driver
	signoff run signoff/prims.toml
	signoff run signoff/txdriver.toml

# The whole sizing study, outside CI; it writes sizing/pick.tcl
sizing:
	tclsh sizing/study.tcl build/sizing

# Where the gain goes from schematic to layout, at the gain row's worst point.
# make test runs it too, because the breakdown's tests read its runs.
LOSS_CORNER ?= ss_rc_high
LOSS_TEMP ?= -40
LOSS_VDD ?= 1.62
LOSS_RUN = build/signoff/txdriver.sim.ac/spec/ac/$(LOSS_CORNER)_temp_$(LOSS_TEMP).0_vdd_$(LOSS_VDD)

loss: prims driver
	rm -rf build/loss
	mkdir -p build/loss
	signoff sim signoff/txdriver.toml ac --corner $(LOSS_CORNER) --at temp=$(LOSS_TEMP) --at vdd=$(LOSS_VDD)
	cp -r $(LOSS_RUN) build/loss/extracted
	signoff sim signoff/txdriver.toml ac --schematic --corner $(LOSS_CORNER) --at temp=$(LOSS_TEMP) --at vdd=$(LOSS_VDD)
	cp -r $(LOSS_RUN) build/loss/schematic
	tclsh driver/loss.tcl build/loss/extracted build/loss/schematic build/loss/copies

# Two checks of our own on the extracted driver: the ac gain against a
# transient tone at tt and at the gain row's worst point, and the compression
# point against a tanh model at the swing row's worst point
CHECKS = build/checks
SIM_RUNS = build/signoff/txdriver.sim

checks: prims driver
	rm -rf $(CHECKS)
	mkdir -p $(CHECKS)
	signoff sim signoff/txdriver.toml ac --corner tt --at temp=27 --at vdd=1.8
	cp -r $(SIM_RUNS).ac/spec/ac/tt_temp_27.0_vdd_1.8 $(CHECKS)/ac_tt
	signoff sim signoff/txdriver.toml ac --corner ss_rc_high --at temp=-40 --at vdd=1.62
	cp -r $(SIM_RUNS).ac/spec/ac/ss_rc_high_temp_-40.0_vdd_1.62 $(CHECKS)/ac_worst
	signoff sim signoff/txdriver.toml tran --corner ss --at temp=-40 --at vdd=1.62
	cp -r $(SIM_RUNS).tran/spec/tran/ss_temp_-40.0_vdd_1.62 $(CHECKS)/tran_worst
	tclsh driver/checks.tcl fft $(CHECKS)/ac_tt $(CHECKS)/fft_tt
	tclsh driver/checks.tcl fft $(CHECKS)/ac_worst $(CHECKS)/fft_worst
	tclsh driver/checks.tcl tanh $(CHECKS)/tran_worst $(CHECKS)/levels_worst

# 300 Monte Carlo samples at the gain_mc row's point, with their statistics
# and gain histogram, and the same seeds with mismatch alone; outside CI
MC_RUNS = build/signoff/txdriver.sim.mc/spec/mc

mc300: prims driver
	rm -rf build/mc300
	signoff sim signoff/txdriver.toml mc --samples 300
	tclsh driver/mc_report.tcl $(MC_RUNS) build/mc300
	tclsh driver/mc_mismatch.tcl $(MC_RUNS) build/mc300/mismatch
	tclsh driver/mc_report.tcl build/mc300/mismatch/mc build/mc300/mismatch

# CACE 2.13 in a virtual environment of its own. CACE_PYTHON names the
# interpreter, which needs venv and tkinter (Debian: python3-venv, python3-tk).
CACE_PYTHON ?= python3
CACE_VENV = build/cace/venv
CACE = $(CACE_VENV)/bin/cace

$(CACE):
	rm -rf $(CACE_VENV)
	$(CACE_PYTHON) -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet --disable-pip-version-check cace==2.13.0
	test "$$($(CACE) --version)" = "cace 2.13.0"

CACE_CORNERS = build/cace/corners/tt.spice

$(CACE_CORNERS): signoff/txdriver.limits.toml cace/corners.tcl sizing/corners.tcl
	rm -rf build/cace/corners
	tclsh cace/corners.tcl signoff/txdriver.limits.toml build/cace/corners

# CI's one CACE run: the supply current at tt on the schematic
cace_ci: driver $(CACE) $(CACE_CORNERS)
	bash cace/run.sh $(CACE) schematic build/cace/ci --parameter supply_current

# The whole datasheet on the schematic and on CACE's own rc extraction, with
# signoff's figures beside the layout's; outside CI, after make signoff
SIGNOFF_VALUES = build/signoff/txdriver/spec/values.csv

datasheet: prims driver $(CACE) $(CACE_CORNERS)
	test -f $(SIGNOFF_VALUES) || { echo "no $(SIGNOFF_VALUES): run make signoff first"; exit 1; }
	rm -rf build/datasheet
	bash cace/run.sh $(CACE) schematic build/cace/schematic
	cp build/cace/schematic/RUN_*/summary.md build/cace/summary_schematic.md
	bash cace/run.sh $(CACE) rcx build/cace/rcx
	cp build/cace/rcx/RUN_*/summary.md build/cace/summary_rcx.md
	cp build/cace/summary_schematic.md build/cace/summary_rcx.md build/datasheet/
	tclsh cace/report.tcl cace/txdriver.yaml build/cace/schematic/RUN_* build/cace/rcx/RUN_* $(SIGNOFF_VALUES) build/datasheet/columns.md

# CACE's figures at one point of each binding figure on the schematic, which
# tests/runner.tcl holds the runner to; outside CI, it rewrites the fixture
cace_points: driver $(CACE) $(CACE_CORNERS)
	bash cace/run.sh $(CACE) schematic build/cace/points --parameter gain supply_current swing_1db off_current enable_settle
	tclsh cace/points.tcl build/cace/points/RUN_* tests/fixtures/cace_points.csv

# The crossings of the ranges (DR8) on signoff's rc extraction, outside CI: the
# ac bench at 1.62 V, -40 and 85 C over ss, sf, fs and ff with every pairing of
# high and low passives, and the enable bench at the high-resistance half
CROSSINGS := $(foreach p,ss sf fs ff,$(foreach r,high low,$(foreach c,high low,$(p)_res_$(r)_cap_$(c))))
SLOW_CROSSINGS := $(filter %_res_high_cap_high %_res_high_cap_low,$(CROSSINGS))
comma := ,
empty :=
space := $(empty) $(empty)

crossings: prims driver $(CACE_CORNERS)
	rm -rf build/crossings
	mkdir -p build/crossings
	tclsh cace/corners.tcl signoff/txdriver.limits.toml build/cace/corners $(CROSSINGS)
	signoff sim signoff/txdriver.toml op --corner tt
	cp build/signoff/txdriver.sim.op/spec/op/tt/cells.spice build/crossings/txdriver_rc.spice
	tclsh runner/run.tcl --netlist build/crossings/txdriver_rc.spice --out build/crossings/ac --parameter gain \
		--condition corner=$(subst $(space),$(comma),$(CROSSINGS)) --condition temperature=-40,85 --condition vdd=1.62
	tclsh runner/run.tcl --netlist build/crossings/txdriver_rc.spice --out build/crossings/enable --parameter enable_settle \
		--condition corner=$(subst $(space),$(comma),$(SLOW_CROSSINGS)) --condition temperature=-40,85 --condition vdd=1.62

# The pre- and post-layout table: the runner's whole datasheet on the schematic
# beside signoff's figures on its extraction; outside CI, after make signoff
extraction_table: driver $(CACE_CORNERS)
	test -f $(SIGNOFF_VALUES) || { echo "no $(SIGNOFF_VALUES): run make signoff first"; exit 1; }
	tclsh runner/run.tcl --out build/extraction/schematic
	tclsh runner/table.tcl build/extraction/schematic/values.csv $(SIGNOFF_VALUES) build/extraction/table.md

# The xschem symbol, from the schematic's ports
symbol:
	tclsh xschem/symbol.tcl

# The driver's Verilog-A model compiled by OpenVAF, and its comparison with
# the extracted figures in models/txdriver_fit.txt
model: build/models/txdriver.osdi
	tclsh tests/model.tcl

build/models/txdriver.osdi: models/txdriver.va
	@mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@
	test -s $@

# The extracted figures and the fit, outside CI, after make crossings
model_fit:
	tclsh models/figures.tcl
	tclsh models/fit.tcl

test: prims driver loss checks cace_ci build/models/txdriver.osdi
	tclsh tests/datasheet.tcl
	tclsh tests/cace.tcl
	tclsh tests/runner.tcl
	tclsh tests/model.tcl
	tclsh tests/views.tcl
	tclsh tests/run.tcl
	tclsh tests/res_fb.tcl
	tclsh tests/cap_mim.tcl
	tclsh tests/checks.tcl
	tclsh tests/rings.tcl
	tclsh tests/sizing_infra.tcl
	tclsh tests/sizing_transient.tcl
	tclsh tests/sizing_study.tcl
	tclsh tests/driver_layout.tcl
	tclsh tests/driver_schematic.tcl
	tclsh tests/driver_checks.tcl
	tclsh tests/driver_benches.tcl
	tclsh tests/driver_loss.tcl
	tclsh tests/driver_tran.tcl
	tclsh tests/driver_step_noise.tcl
	tclsh tests/driver_enable.tcl
	tclsh tests/driver_leak.tcl
	tclsh tests/driver_compare.tcl
	tclsh tests/driver_mc.tcl
	tclsh tests/mc_report.tcl
	signoff run signoff/prims.toml
	signoff run signoff/txdriver.toml

clean:
	rm -rf build
