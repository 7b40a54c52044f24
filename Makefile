# varve-reference build and checks

KIT_CELLS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIB     := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON     ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic logic-bench flow trim model layout layout-png test sim check crossings trim-yield datasheet-plots clean

all: logic trim model flow

logic: build/logic/varve_ctrl.spice

build/logic/tt.lib: $(TT_LIB)
	mkdir -p build/logic
	cp $< $@

build/logic/varve_ctrl.json: rtl/varve_ctrl.sv scripts/synth_ctrl.ys build/logic/tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_ctrl.ys

build/logic/varve_ctrl.spice: build/logic/varve_ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

# Icarus runs of the RTL and the gate netlist, the latter also with slow and fast SDF
logic-bench: build/logic/varve_ctrl.spice
	$(PYTHON) scripts/logic_bench.py --work build/logic/bench

# The routed gate netlist with its wire capacitance, which the order bench reads
flow: build/flow/varve_ctrl.spice

build/flow/varve_ctrl.spice: rtl/varve_ctrl.sv build/logic/varve_ctrl.json scripts/logic_flow.py \
		scripts/ctrl_spice.py $(wildcard scripts/flow/*)
	$(PYTHON) scripts/logic_flow.py --work build/flow

# The trim units are typed out by a script; a stale copy fails the build.
trim:
	$(PYTHON) scripts/make_trim.py --check

# The core's Verilog-A model, for ngspice's OSDI interface
model: build/model/varve_ref.osdi

build/model/varve_ref.osdi: model/varve_ref.va
	mkdir -p build/model
	openvaf $< -o $@

# The core's layout. Magic exits 0 after a script error, so the GDS is removed
# first and must exist afterwards.
layout: build/layout/varve_core.gds

build/layout/varve_core.gds: layout/varve_core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/varve_core.tcl </dev/null >magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout-png: build/layout/varve_core.gds
	$(KLAYOUT_PY) scripts/layout_png.py $< doc/varve_core.png

test:
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/varve.toml whole --corner tt

check: all layout test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Shortest benches at the crossings of the ranges, run once outside CI; doc/crossings.rst
# keeps the results.
crossings: all layout
	scripts/crossings.sh

# Production trim on the core model over the three corners and 300 mismatch draws each.
# The corners are the model bench's fit and the spread is the mismatch samples of the
# full-grid trim search, every code at every temperature, which trim-full-runs solves on
# the netlists of an earlier signoff run's trim bench.
TRIM_BENCH_RUNS ?= build/signoff/varve/spec/trim
TRIM_RUNS ?= build/trim_full
MODEL_RUNS ?= build/signoff/varve/spec/model
.PHONY: trim-full-runs trim-yield
trim-full-runs:
	scripts/trim_full_runs.sh $(TRIM_BENCH_RUNS) $(TRIM_RUNS) 8

trim-yield:
	$(PYTHON) -m varve.trim_yield $(TRIM_RUNS) --model-runs $(MODEL_RUNS)

# Datasheet plots in doc/ from the data files of earlier signoff runs. Each bench's data
# is taken from the first of the folders that holds it.
DATASHEET_RUNS ?= build/signoff/varve/spec
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) --out doc

clean:
	rm -rf build
