# varve-reference build and checks

KIT_CELLS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIB     := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON     ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic trim test sim check clean

all: logic trim

logic: build/logic/varve_ctrl.spice

build/logic/tt.lib: $(TT_LIB)
	mkdir -p build/logic
	cp $< $@

build/logic/varve_ctrl.json: rtl/varve_ctrl.sv scripts/synth_ctrl.ys build/logic/tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_ctrl.ys

build/logic/varve_ctrl.spice: build/logic/varve_ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

# The trim units are typed out by a script; a stale copy fails the build.
trim:
	$(PYTHON) scripts/make_trim.py --check

test:
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/varve.toml whole --corner tt

check: all test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
