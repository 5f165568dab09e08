# -----------------------------------------------------------------------------
# Makefile: bielec build and test targets
# -----------------------------------------------------------------------------

PYTHON  ?= python3
YOSYS   ?= yosys

HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS   := $(HD_LIB)/spice/sky130_fd_sc_hd.spice

.PHONY: all ctrl layout sim model rtl flow pytest signoff test plots clean

all: ctrl
.DELETE_ON_ERROR:

# -----------------------------------------------------------------------------
# Control logic
# -----------------------------------------------------------------------------

ctrl: build/bielec_ctrl.spice

# abc can hang with a long TMPDIR, so it is pinned to /tmp
build/bielec_ctrl.spice: rtl/bielec_ctrl.sv rtl/bielec_ctrl.tcl scripts/ctrl_spice.py
	@test -n "$(PDK_ROOT)" || { echo "make ctrl: PDK_ROOT is not set" >&2; exit 1; }
	@test -r "$(LIBERTY)" || { echo "make ctrl: missing $(LIBERTY)" >&2; exit 1; }
	@test -r "$(CELLS)" || { echo "make ctrl: missing $(CELLS)" >&2; exit 1; }
	mkdir -p build
	TMPDIR=/tmp LIBERTY=$(LIBERTY) $(YOSYS) -q -l build/bielec_ctrl.yosys.log -c rtl/bielec_ctrl.tcl
	$(PYTHON) scripts/ctrl_spice.py --json build/bielec_ctrl.json --cells $(CELLS) --out $@

# -----------------------------------------------------------------------------
# Core layout
# -----------------------------------------------------------------------------

layout: build/bielec_core.gds

# the klayout Python module, or KLayout itself where PYTHON_EXE is not set
build/bielec_core.gds: layout/bielec_core.py
	mkdir -p build
ifneq ($(PYTHON_EXE),)
	$(PYTHON_EXE) layout/bielec_core.py $@
else
	klayout -zz -rd out=$@ -r layout/bielec_core.py
endif

# -----------------------------------------------------------------------------
# Main job: the whole circuit at typical, both ranges
# -----------------------------------------------------------------------------

sim: build/bielec_ctrl.spice
	signoff sim signoff/bielec.toml func --corner tt

# -----------------------------------------------------------------------------
# Real-number model against the transistors at typical
# -----------------------------------------------------------------------------

model: build/bielec_ctrl.spice build/bielec_core.gds
	signoff sim signoff/bielec.toml model --corner tt --samples 0 -j 1 --out build/model

# -----------------------------------------------------------------------------
# Control logic: RTL in Icarus and Verilator, cell netlist in Icarus
# -----------------------------------------------------------------------------

# writes build/tb; signoff runs the same script in a folder of its own
rtl: build/bielec_ctrl.spice
	bash tb/run.sh

# -----------------------------------------------------------------------------
# Control logic through the stock ORFS flow
# -----------------------------------------------------------------------------

# writes build/flow; signoff runs the same script in a folder of its own.
# NUM_CORES may be 1 or 2.
flow: build/bielec_ctrl.spice
	bash flow/run.sh

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration runs whole; only SIGNOFF PASS or OPEN exits 0
signoff: build/bielec_ctrl.spice build/bielec_core.gds
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: pytest signoff

# -----------------------------------------------------------------------------
# Long records, outside CI
# -----------------------------------------------------------------------------

RECORD_CORNERS := tt slow_cold fast_hot
RECORD_PARAMS  := $(foreach corner,$(RECORD_CORNERS),build/records/$(corner)/spec/model/$(corner)/model_params.txt)
RECORD_MODEL   := model/bielec_model.sv benches/model_drive.sv rtl/bielec_ctrl.sv

.PHONY: records records-params records-level records-noise records-highpass records-thd

records: records-level records-noise records-highpass records-thd

records-params: $(RECORD_PARAMS)

# signoff empties each corner's folder before the model bench runs in it
$(RECORD_PARAMS): build/records/%/model_params.txt: benches/model.py $(wildcard benches/model/*.sp) model/bielec_model.sv \
		build/bielec_ctrl.spice build/bielec_core.gds
	signoff sim signoff/bielec.toml model --corner $(firstword $(subst /, ,$*)) --samples 0 -j 1 --out build/records/$(firstword $(subst /, ,$*))

records-level: $(RECORD_PARAMS) $(RECORD_MODEL)
	$(PYTHON) scripts/records.py level

records-noise: $(RECORD_PARAMS) $(RECORD_MODEL)
	$(PYTHON) scripts/records.py noise

records-highpass: $(RECORD_PARAMS) $(RECORD_MODEL)
	$(PYTHON) scripts/records.py highpass

# transistor runs with the extracted core, two at a time
records-thd: build/bielec_ctrl.spice build/bielec_core.gds
	signoff sim signoff/bielec.toml thd --corner tt --samples 0 -j 2 --at level=0.1,0.3,1,2 --out build/records/thd
	$(PYTHON) scripts/records.py thd

# -----------------------------------------------------------------------------
# Datasheet figures, from the last signoff runs
# -----------------------------------------------------------------------------

plots:
	$(PYTHON) scripts/plots.py --out doc/img

clean:
	rm -rf build .pytest_cache tests/__pycache__ scripts/__pycache__
