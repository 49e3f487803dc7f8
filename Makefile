# ----------------------------------------------------------------------------
# Makefile  builds, tests and signs off the clipline converter
# ----------------------------------------------------------------------------

PYTHON  ?= python3
RTL     := rtl/sar_logic.sv rtl/clock_gate.sv
BUILD   := build

.PHONY: all setup rtl model flow logic netlists test levels aperture supply crossings signoff clean

all: setup rtl model flow logic netlists layout

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# Installed for the python3 that the tests and the benches' scripts run, so
# that a fresh machine needs nothing beyond the tools named in the README.
setup: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/sar_cosim.vvp

$(BUILD)/rtl/sar_cosim.vvp: rtl/sar_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sar_cosim.sv $(RTL)

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The model and levels benches run it in Icarus; the linearity bench's long
# ramps take the same sources built by Verilator, about fifty times faster.
MODEL := model/model_bench.sv model/sar_adc.sv

model: $(BUILD)/model/model_sim

$(BUILD)/model/model_sim: $(MODEL) $(RTL)
	mkdir -p $(@D)
	verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module model_bench \
		--Mdir $(BUILD)/model/obj -o ../model_sim $(MODEL) $(RTL) > $(BUILD)/model/verilator.log

# ----------------------------------------------------------------------------
# Logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/sar_logic/base
FLOW_INPUTS  := flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS) $(RTL)
	flow/run_flow.sh

# ----------------------------------------------------------------------------
# Routed logic on the kit's cells, for the power and logic_delay benches
# ----------------------------------------------------------------------------
# The flow's final netlist leaves out its fill cells, whose subcircuits in
# the kit's SPICE are empty, so they carry no logic and no load.
CELL_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic: $(BUILD)/logic/sar_logic_cells.spice

$(BUILD)/logic/sar_logic_cells.spice: $(FLOW_RESULTS)/6_final.v flow/cells_to_spice.py
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/read.log \
	    -p "read_liberty -lib $(CELL_LIB); read_verilog $<; hierarchy -check -top sar_logic; write_json $(BUILD)/logic/sar_logic.json" > /dev/null
	$(PYTHON) flow/cells_to_spice.py $(BUILD)/logic/sar_logic.json $(CELL_SPICE) $@

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: netlist/dac_array.spice benches/model_held.sp benches/linearity_held.sp

netlist/dac_array.spice: netlist/dac_array.py
	$(PYTHON) netlist/dac_array.py

# the back-to-back held-transfer decks of the model and linearity benches
benches/model_held.sp benches/linearity_held.sp &: benches/held_chain.py
	$(PYTHON) benches/held_chain.py

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# Each block's configuration in signoff/ runs the kit's DRC and LVS on it.
# The switch and the comparator place the kit's PCells through KLayout's
# Python module.
.PHONY: layout pictures

DRAWN := dac_array sample_switch comparator

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.py | $(BUILD)/requirements.stamp
	$(PYTHON) layout/$*.py $@

# the committed pictures, remade only on request
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: $(BUILD)/layout/%.gds layout/layout_png.py
	$(PYTHON) layout/layout_png.py $* $< $@

# ----------------------------------------------------------------------------
# Datasheet figures and plots from a finished run
# ----------------------------------------------------------------------------
# RUN is the root of a clone whose build/signoff holds a whole sign-off of
# both configurations, e.g. make doc RUN=/path/to/clone. It reads that run
# and builds nothing, so it stays outside 'all'.
.PHONY: doc

RUN_NAME ?= clean-clone CI run of commit $(shell git -C "$(RUN)" log -1 --format=%h 2>/dev/null)
RUN_SPEC  = $(RUN)/build/signoff/adc/spec

doc: $(BUILD)/requirements.stamp
	@test -n "$(RUN)" || { echo "make doc needs RUN=root of a finished run"; exit 1; }
	$(PYTHON) doc/figures.py "$(RUN)" doc/figures.rst --run "$(RUN_NAME)"
	$(PYTHON) doc/plots.py spectrum "$(RUN_SPEC)/model/ss_cold" doc/model_spectrum.png --run "$(RUN_NAME)"
	$(PYTHON) doc/plots.py linearity $(RUN_SPEC)/linearity/tt_sample_* doc/linearity.png --run "$(RUN_NAME)"
	$(PYTHON) doc/plots.py wake "$(RUN_SPEC)/wake/ss_cold" doc/wake.png --run "$(RUN_NAME)"

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

levels: all
	signoff sim signoff/adc.toml levels --corner tt

aperture: all
	signoff sim signoff/adc.toml aperture --corner ss_cold

# each block's shortest bench at the four crossings of the supply,
# temperature and passives ranges that the locked corners leave out
CROSSINGS        := ss_cold_high_wcs,ff_hot_low_bcs,ss_cold_low_bcs,ff_hot_high_wcs
CROSSING_BENCHES := comparator vcm_loop startup droop sampling switch_stress feedthrough

crossings: all
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings

# the levels run with the rails through package and grid, and the routed
# logic's current from a power run at tt, at tt and ss_cold
# The power bench's logic record does not run at ss_cold, where the
# comparator's output moves during the supply ramp, before the logic's run
# pauses for it. The tt record, at 1.2 V, draws about a tenth more charge
# than the logic would at 1.08 V.
SUPPLY_RUNS := $(BUILD)/supply

supply: all
	signoff sim signoff/adc.toml power --corner tt --out $(SUPPLY_RUNS)/power_tt
	CLIPLINE_POWER_RUN=$(CURDIR)/$(SUPPLY_RUNS)/power_tt/spec/power/tt \
	    signoff sim signoff/adc.toml supply --corner tt,ss_cold -j 2 --out $(SUPPLY_RUNS)/levels

signoff: all
	signoff run signoff/adc.toml

clean:
	rm -rf $(BUILD)
