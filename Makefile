# ============================================================================
# Makefile                   dulna simulation, logic and sign-off targets
# ============================================================================

CONFIG    := signoff/dulna.toml
CORNER    ?= tt
VDD       ?=
TEMP      ?=
SIGNOFF   := signoff

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/dulna_cal_cosim.so
COSIM_RTL := rtl/dulna_cal_cosim.sv rtl/dulna_cal.sv

.PHONY: all sim cal cosim test signoff layout drc lvs pex model sweep clean

all: cosim

# ----------------------------------------------------------------------------
# Transistor benches at one operating condition
# ----------------------------------------------------------------------------

sim:
	@options=$$(tclsh scripts/conditions.tcl "$(CORNER)" "$(VDD)" "$(TEMP)") || exit 2; \
	$(SIGNOFF) sim $(CONFIG) ac s11 stab noise $$options -j 4 --out build/sim

# One start-up transient, no mismatch samples. The deck's own summary line
# is printed last, so the result does not hide in the figure list.
cal: cosim
	@options=$$(tclsh scripts/conditions.tcl "$(CORNER)" "$(VDD)" "$(TEMP)") || exit 2; \
	rm -rf build/cal; status=0; \
	$(SIGNOFF) sim $(CONFIG) cal $$options --samples 0 --out build/cal || status=$$?; \
	summary=$$(find build/cal/spec/cal -name run.log -exec grep -h '^calibrated:' {} + 2>/dev/null); \
	if [ -z "$$summary" ]; then \
	    echo "error: the calibration run printed no result; see build/cal" >&2; exit 1; \
	fi; \
	echo "$$summary"; \
	exit $$status

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names the library after the first source ending in .v, so the
# wrapper is linked in under that name. --x-initial-edge lets a reset that
# is low from time zero reach the registers.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/dulna_cal_cosim.sv $(COSIM_DIR)/dulna_cal_cosim.v
	cd $(COSIM_DIR) && MAKEFLAGS= ngspice vlnggen -- -j 2 --x-initial-edge \
	    --top-module dulna_cal_cosim dulna_cal_cosim.v ../../rtl/dulna_cal.sv \
	    > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cosim
	tclsh tests/run.tcl

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Not built yet
# ----------------------------------------------------------------------------

layout drc lvs pex model sweep:
	@echo "error: 'make $@' is not built yet; signoff/pending lists it" >&2; exit 1

clean:
	rm -rf build
