# ----------------------------------------------------------------------------
# Makefile  builds, tests and signs off the clipline converter
# ----------------------------------------------------------------------------

PYTHON  ?= python3
RTL     := rtl/sar_logic.sv rtl/clock_gate.sv
BUILD   := build

.PHONY: all setup rtl logic netlists test levels aperture signoff clean

all: setup rtl logic netlists layout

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
# Logic on the kit's cells, for the power bench
# ----------------------------------------------------------------------------
CELL_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic: $(BUILD)/logic/sar_logic_cells.spice

$(BUILD)/logic/sar_logic_cells.spice: flow/synth_logic.ys flow/cells_to_spice.py $(RTL)
	mkdir -p $(@D)
	cp $(CELL_LIB) $(BUILD)/logic/typ.lib
	TMPDIR=/tmp yosys -q -s flow/synth_logic.ys -l $(BUILD)/logic/synth.log > /dev/null
	$(PYTHON) flow/cells_to_spice.py $(BUILD)/logic/sar_logic.json $(CELL_SPICE) $@

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: netlist/dac_array.spice

netlist/dac_array.spice: netlist/dac_array.py
	$(PYTHON) netlist/dac_array.py

# ----------------------------------------------------------------------------
# Drawn DAC array
# ----------------------------------------------------------------------------
.PHONY: layout

layout: $(BUILD)/layout/dac_array.gds

# signoff/dac_array.toml runs the kit's DRC and LVS on it
$(BUILD)/layout/dac_array.gds: layout/dac_array.py | $(BUILD)/requirements.stamp
	$(PYTHON) layout/dac_array.py $@

# the committed picture, remade only on request
doc/dac_array.png: $(BUILD)/layout/dac_array.gds layout/dac_array_png.py
	$(PYTHON) layout/dac_array_png.py $< $@

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

# signoff sim exits 2 when a row of the bench printed no value, which
# model_agreement does until the real-number model exists; a missed row
# still exits 1 and fails.
levels: all
	signoff sim signoff/adc.toml levels --corner tt || test $$? -eq 2
	@echo "Rows marked 'not measured' above are not judged by this run; signoff/pending gives the reason."

aperture: all
	signoff sim signoff/adc.toml aperture --corner ss_cold

signoff: all
	signoff run signoff/adc.toml

clean:
	rm -rf $(BUILD)
