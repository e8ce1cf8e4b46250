# ============================================================================
# larldo_sar.sdc  -  timing constraints of the calibration SAR
# ============================================================================

current_design larldo_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 500.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Latch decision
# ----------------------------------------------------------------------------
# The StrongARM decides after the falling edge of clk and its SR latch holds
# cmp through precharge, so cmp is timed from that edge with the latch's
# 50 ns delay limit.
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports cmp]

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------
# en is asserted and released with no relation to clk. Every register but
# the synchroniser holds its reset value until sync[1] is set, so the release
# only has to reach all of them well within one period. It is bounded to a
# tenth of the period and has no hold check.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay [expr {$clk_period / 10.0}] -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ----------------------------------------------------------------------------
# Outputs to the analog blocks
# ----------------------------------------------------------------------------
set_output_delay -clock clk -max [expr {$clk_period / 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
