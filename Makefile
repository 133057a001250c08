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

.PHONY: all sim cal cosim test signoff layout drc lvs pex crossings plots flow model sweep clean

all: cosim

# ----------------------------------------------------------------------------
# Transistor benches at one operating condition
# ----------------------------------------------------------------------------

sim: layout
	@options=$$(tclsh scripts/conditions.tcl "$(CORNER)" "$(VDD)" "$(TEMP)") || exit 2; \
	$(SIGNOFF) sim $(CONFIG) ac s11 stab noise $$options -j 4 --out build/sim

# One start-up transient, no mismatch samples. The deck's own summary line
# is printed last, so the result does not hide in the figure list.
# GAIN_REQ=1 starts the calibration with gain_low_req high.
GAIN_REQ  ?= 0

cal: cosim layout
	@options=$$(tclsh scripts/conditions.tcl "$(CORNER)" "$(VDD)" "$(TEMP)") || exit 2; \
	case "$(GAIN_REQ)" in 0|1) ;; *) echo "error: GAIN_REQ=$(GAIN_REQ); allowed: 0, 1" >&2; exit 2 ;; esac; \
	rm -rf build/cal; status=0; \
	$(SIGNOFF) sim $(CONFIG) cal $$options --samples 0 --at gain_req=$(GAIN_REQ) --out build/cal || status=$$?; \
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

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# Magic writes each GDS and its Magic view, then extblock.py adds the EXTBlock
# that Magic leaves off rppd. Magic exits 0 when its script stops on an
# error, so the rule checks that the GDS was written.

export PDK_ROOT ?= /opt/pdk
PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN     := dulna_input dulna_bank
LAYOUTS   := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/layout/%.merged.spice)

layout: $(LAYOUTS) $(EXTRACTED)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl layout/extblock.py
	rm -rf $@ build/layout/$*
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	    || { cat build/layout/$*.log; exit 1; }
	test -f $@ || { cat build/layout/$*.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

# Signoff's extraction with capacitance only, as the whole-circuit benches
# simulate it, with equal fingers merged
build/layout/%.merged.spice: build/layout/%.gds layout/merge_fingers.tcl
	$(SIGNOFF) extract layout/extract.toml $* > build/layout/$*.extract.log 2>&1 \
	    || { cat build/layout/$*.extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

# Magic's own DRC on each cell's Magic view, then the project's rule script
# (LU.b and wide-line spacing) on the GDS
drc: layout
	@errors=0; \
	for cell in $(DRAWN); do \
	    CELL=$$cell $(MAGIC) layout/drc.tcl < /dev/null > build/layout/$$cell.drc.log 2>&1 \
	        || { cat build/layout/$$cell.drc.log; exit 1; }; \
	    line=$$(grep "^$$cell: magic_drc_errors = " build/layout/$$cell.drc.log) \
	        || { cat build/layout/$$cell.drc.log; exit 1; }; \
	    grep "^$$cell: .* x " build/layout/$$cell.drc.log || true; \
	    echo "$$line"; \
	    errors=$$((errors + $${line##* })); \
	done; \
	tclsh layout/rules.tcl > build/layout/rules.log 2>&1 || { cat build/layout/rules.log; exit 1; }; \
	grep "_violations = " build/layout/rules.log; \
	own=$$(awk '/_violations = / { sum += $$3 } END { print sum }' build/layout/rules.log); \
	[ "$$errors" -eq 0 ] && [ "$$own" -eq 0 ]

# Signoff's extraction and netgen match, one cell at a time
lvs: layout
	@for cell in $(DRAWN); do \
	    $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
	    echo "$$cell: layout matches the schematic"; \
	done

# ac, s11 and noise on the extracted core at one condition, as make sim
pex: layout cosim
	@options=$$(tclsh scripts/conditions.tcl "$(CORNER)" "$(VDD)" "$(TEMP)") || exit 2; \
	$(SIGNOFF) sim $(CONFIG) ac s11 noise $$options -j 3 --out build/pex

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# The shortest bench of each block, the gain-step and power-down benches at
# the three crossings, then one start-up transient at the crossing with the
# least noise margin. Every figure is
# printed before a missed row sets the exit status.

CROSSINGS := ff_hot_low,ss_hot_bcs,ff_cold_wcs

crossings: layout cosim
	@status=0; \
	$(SIGNOFF) sim crossings/dulna_crossings.toml ac tune s11 noise bias detpath \
	    modes compress pdown --corner $(CROSSINGS) -j 6 --out build/crossings || status=$$?; \
	$(SIGNOFF) sim crossings/dulna_crossings.toml cal --corner ff_hot_low \
	    --samples 0 --out build/crossings_cal || status=$$?; \
	exit $$status

# ----------------------------------------------------------------------------
# Calibration logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# Routed under build/flow, then timed at the slow and fast Liberty corners

flow:
	tclsh flow/run.tcl

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
# Outside CI: the curve runs of doc/plots/plots.toml on the extracted core,
# then gnuplot into doc/plots/*.png.

plots: layout cosim
	tclsh doc/plots/plots.tcl

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# make model fits the model at one condition and compares it with the
# transistors. At tt with the default supply and temperature, the fit also
# replaces model/dulna_params.svh, the copy that the logic bench compiles.

model: layout
	@options=$$(tclsh scripts/conditions.tcl "$(CORNER)" "$(VDD)" "$(TEMP)") || exit 2; \
	rm -rf build/model; status=0; \
	$(SIGNOFF) sim $(CONFIG) model $$options --out build/model || status=$$?; \
	params=build/model/spec/model/tt/dulna_params.svh; \
	if [ $$status -eq 0 ] && [ "$(CORNER)" = tt ] && [ -z "$(VDD)$(TEMP)" ]; then \
	    test -f $$params || { echo "error: the model bench wrote no $$params" >&2; exit 1; }; \
	    cp $$params model/dulna_params.svh; \
	    echo "model/dulna_params.svh rewritten from $$params"; \
	fi; \
	exit $$status

# Gain of every code against frequency and a two-tone test, on the model as
# fitted at tt, into model/results
sweep:
	tclsh model/sweep.tcl

clean:
	rm -rf build
