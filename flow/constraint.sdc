# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of sar_logic at 28 MHz
# ----------------------------------------------------------------------------
current_design sar_logic

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 35.714
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# every output drives one digital_buffer of the analog core and its wire
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set_input_delay -max $io_delay -clock clk [get_ports {start pd}]
set_input_delay -min 0.0       -clock clk [get_ports {start pd comp}]

# The comparator fires on comp_clk, which follows the rising edge, and may
# take 8 ns to decide at ss_cold. Its output is given 12.5 ns after the
# rising edge, which leaves 5.4 ns of the half cycle to the falling edge
# that registers the decision.
set_input_delay -max 12.5 -clock clk [get_ports comp]

# PD is asynchronous to CLK. It reaches the clock gate's latch, the clear
# of the release synchroniser and pd_analog. These paths keep a setup bound
# from the input delay above, but get no hold check, because no edge of CLK
# launches PD and the synchroniser absorbs a release near an edge.
set_false_path -hold -from [get_ports pd]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0       -clock clk [all_outputs]
