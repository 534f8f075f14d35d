# ============================================================================
# Makefile                FUKSA netlists, layout, logic and tests
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS := sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__and3_1
BUILD     := build
PYTHON    ?= python3
JOBS      ?= 3
RUNS      ?= $(BUILD)/signoff

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(SCHEMATICS:xschem/%.sch=$(BUILD)/netlist/%.spice)

.PHONY: all netlists layout layout-png plots rtl python-packages test test-ci signoff crossings mismatch convergence clean

all: netlists layout rtl python-packages

# ----------------------------------------------------------------------------
# xschem cells
# ----------------------------------------------------------------------------
netlists: $(NETLISTS) $(BUILD)/netlist/kit_cells.spice

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(BUILD)/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# Buffers taken unchanged from the kit's own standard-cell netlist
$(BUILD)/netlist/kit_cells.spice: $(KIT_HD) tools/kit_cells.py Makefile
	@mkdir -p $(BUILD)/netlist
	$(PYTHON) tools/kit_cells.py $(KIT_HD) $(KIT_CELLS) > $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: $(BUILD)/layout/fuksa_dac_array.gds

# Magic keeps reading commands after a failed script, so it reads /dev/null
# and only a written GDS counts as a build.
$(BUILD)/layout/fuksa_dac_array.gds: layout/fuksa_dac_array.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fuksa_dac_array.tcl \
	    < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $@ || { echo "no GDS written, see $(BUILD)/layout/magic.log"; exit 1; }

# The datasheet's picture of the array, committed
layout-png: $(BUILD)/layout/fuksa_dac_array.gds tools/plot_layout.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with klayout"; exit 1; }
	$(PYTHON_EXE) tools/plot_layout.py $< doc/fuksa_dac_array.png

# The datasheet's plots, committed. Their run folders hold the dac bench at
# every corner and the model bench at every corner.
PLOT_RUNS ?= $(RUNS)/fuksa

plots: python-packages
	@test -n "$(PLOT_NAME)" || { echo "PLOT_NAME must name the run, as the datasheet does"; exit 1; }
	$(PYTHON) -m pip install -q -r requirements-plots.txt
	$(PYTHON) tools/plot_datasheet.py $(PLOT_RUNS) --name "$(PLOT_NAME)"

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/fuksa_ctrl.vvp

$(BUILD)/rtl/fuksa_ctrl.vvp: $(wildcard rtl/*.sv)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/fuksa_ctrl.sv rtl/fuksa_ctrl_cosim.sv

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
python-packages:
	$(PYTHON) -m pip install -q -r requirements.txt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/fuksa.toml

# The README's test command: unit tests, then every sign-off configuration
# The pytest suite runs beside the signoff runs, on one core, and its log is
# printed when it ends. Either failing fails the target.
test-ci: all
	@$(PYTHON) -m pytest -q tests > $(BUILD)/pytest.log 2>&1 & tests=$$!; \
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	wait $$tests || status=1; \
	echo "pytest -q tests"; cat $(BUILD)/pytest.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------
CROSSINGS := ss_0C_1v62_rclow,ff_70C_1v62_rclow,ff_70C_1v98_rchigh
EXTREMES  := ss_0C_1v62,ff_70C_1v98

# Each block's short bench at the corner crossings, nominal devices
crossings: all
	signoff sim corners/crossings.toml dac leakage comparator --corner $(CROSSINGS) \
	    --samples 0 --out $(RUNS)/crossings -j $(JOBS)

# Mismatch at the slow and fast corners, where CI runs only typical
mismatch: all
	signoff sim signoff/fuksa.toml dac --corner $(EXTREMES) --samples 10 \
	    --out $(RUNS)/mismatch_dac -j $(JOBS)
	signoff sim signoff/fuksa.toml comparator --corner $(EXTREMES) --samples 30 \
	    --out $(RUNS)/mismatch_comparator -j $(JOBS)

# Every channel reading of CI (the rows' own corners and sensors) with CI's
# settings and again with reltol=1e-4 and half the step cap. Any code that
# moves fails the target.
convergence: all
	signoff sim signoff/fuksa.toml channel --out $(RUNS)/convergence_ci -j $(JOBS)
	signoff sim corners/convergence.toml channel --out $(RUNS)/convergence_tight -j $(JOBS)
	$(PYTHON) -m fuksa.convergence $(RUNS)/convergence_ci $(RUNS)/convergence_tight \
	    $(RUNS)/convergence.md

clean:
	rm -rf $(BUILD)
