* ----------------------------------------------------------------------------
* adc_gates.spice  routed logic on the kit's standard cells
* ----------------------------------------------------------------------------
* The one place that names the cell netlist of sar_logic, for the benches
* that run the logic on transistors (power, logic_delay). The kit's cells
* themselves come from the kit's standard-cell SPICE.

.include ../build/logic/sar_logic_cells.spice
