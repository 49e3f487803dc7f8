# ----------------------------------------------------------------------------
# Makefile  builds, tests and signs off the clipline converter
# ----------------------------------------------------------------------------

PYTHON  ?= python3
RTL     := rtl/sar_logic.sv rtl/clock_gate.sv
BUILD   := build

.PHONY: all rtl logic netlists test levels aperture signoff clean

all: rtl logic netlists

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
# Tests and runs
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

levels: all
	signoff sim signoff/adc.toml levels --corner tt

aperture: all
	signoff sim signoff/adc.toml aperture --corner ss_cold

signoff: all
	signoff run signoff/adc.toml

clean:
	rm -rf $(BUILD)
