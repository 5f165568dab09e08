# -----------------------------------------------------------------------------
# Makefile: bielec build and test targets
# -----------------------------------------------------------------------------

PYTHON  ?= python3
YOSYS   ?= yosys

HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS   := $(HD_LIB)/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl pytest clean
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
# Tests
# -----------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build .pytest_cache tests/__pycache__ scripts/__pycache__
