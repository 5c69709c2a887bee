# Calibration logic constraints

current_design cal_logic

set clk_period 20.0
set input_budget [expr {0.2 * $clk_period}]
set input_hold 1.0
set output_budget [expr {0.2 * $clk_period}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
set inputs [get_ports {rst_n en cal cmp en_ack}]
set_input_delay -max $input_budget -clock clk $inputs
set_input_delay -min $input_hold -clock clk $inputs
set_output_delay -max $output_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Asynchronous inputs
# Each path below is held to one period and has no hold check, since it needs no timing against clk.

# en opens the gate at any phase; the first edge meets only synchronisers and flops reloaded while en_sync is low
set gate_enable [get_pins clock_gate.gate/GATE]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en] -to $gate_enable
set_false_path -hold -from [get_ports en] -to $gate_enable

# en clears en_seen at once, and only a two-flop synchroniser reads en_seen
set en_clear [get_pins en_seen*/RESET_B]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en] -to $en_clear
set_false_path -hold -from [get_ports en] -to $en_clear

# rst_n asserts the reset at once, and two flops synchronise its release
set reset_clear [get_pins reset_sync.*/RESET_B]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n] -to $reset_clear
set_false_path -hold -from [get_ports rst_n] -to $reset_clear

# cal and en_ack are sampled only by two-flop synchronisers
set sync_inputs [get_pins {cal_sync_stage.meta*/D ack_sync_stage.meta*/D}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {cal en_ack}] -to $sync_inputs
set_false_path -hold -from [get_ports {cal en_ack}] -to $sync_inputs

# en_a must follow en through gates within 5 ns, so the bound adds both port budgets
set_max_delay [expr {$input_budget + 5.0 + $output_budget}] -from [get_ports en] -to [get_ports en_a]
