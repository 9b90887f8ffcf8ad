# ------------------------------------------------------------------------------
# constraint.sdc  ---  sequencer clock, port budgets and reset
# ------------------------------------------------------------------------------

# The analog macro delays its own CLK by this much to make SCLK.
set sclk_delay  0.5
set sclk_period 5.0

current_design kitrel_sequencer

# Clock
create_clock -name SCLK -period $sclk_period [get_ports clk]

# Loads and drivers
set_load          0.010 [all_outputs]
set_driving_cell  -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Outputs
# REN reaches a latch that closes at the CLK fall, half a period after the
# edge. BEN and MUTE are taken on the next rising edge. Both budgets lose the
# CLK to SCLK delay, because CLK leads SCLK at the macro.
set_output_delay $sclk_delay -clock SCLK -clock_fall [get_ports ren]
set_output_delay $sclk_delay -clock SCLK [get_ports {ben mute}]

# Reset
set_input_delay 0 -clock SCLK [get_ports pd]

# PD resets every flop asynchronously and its release is taken through the
# two-flop synchroniser, so its recovery and removal paths are not timed.
set_false_path -from [get_ports pd]
