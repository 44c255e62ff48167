# lestra-cells: `make` builds every view and signs off, `make test` runs the
# project's tests and the sign-off runs.

PDK ?= sky130A
export PDK

PARAMS := $(sort $(wildcard params/*.tcl))
PRIM_TOOLS := prims/build.tcl prims/params.tcl prims/netlist.tcl prims/rules.tcl prims/draw.tcl prims/row.tcl

.PHONY: all prims signoff sizing test clean

all: prims signoff

# One rule per primitive variant, generated from the parameter files
ifneq ($(MAKECMDGOALS),clean)
include build/prims/cells.mk
endif

build/prims/cells.mk: $(PARAMS) prims/params.tcl
	@mkdir -p $(@D)
	tclsh prims/params.tcl cells $(PARAMS) > $@.list
	awk '{ printf "PRIM_CELLS += %s\nbuild/prims/%s.gds: %s prims/%s.tcl $$(PRIM_TOOLS)\n\ttclsh prims/build.tcl %s %s build/prims\n", $$1, $$1, $$2, $$4, $$2, $$3 }' $@.list > $@
	rm -f $@.list

prims: $(addprefix build/prims/,$(addsuffix .gds,$(PRIM_CELLS)))

signoff: prims
	signoff run signoff/prims.toml

# The whole sizing study, outside CI; it writes sizing/pick.tcl
sizing:
	tclsh sizing/study.tcl build/sizing

test: prims
	tclsh tests/run.tcl
	tclsh tests/res_fb.tcl
	tclsh tests/cap_mim.tcl
	tclsh tests/checks.tcl
	tclsh tests/rings.tcl
	tclsh tests/sizing_infra.tcl
	tclsh tests/sizing_transient.tcl
	tclsh tests/sizing_study.tcl
	signoff run signoff/prims.toml

clean:
	rm -rf build
