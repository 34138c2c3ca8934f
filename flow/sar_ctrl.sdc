# sar_ctrl constraints

current_design sar_ctrl

# Define the free-running clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Define the gated clock at the clock gate's output
# The tree is built behind the gate only, and clk itself is left unbuffered,
# because every cell on the free-running clock costs sleep current.
create_generated_clock -name gclk -source [get_ports clk] -divide_by 1 [get_pins clock_gate/GCLK]
set_clock_uncertainty -setup 0.25 [get_clocks gclk]
set_clock_uncertainty -hold 0.1 [get_clocks gclk]

# Apply the 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
# The samplers and the comparator's clock input load sample and cmp_clk with
# about 40 fF each. A plate driver's input and its wire come to about 10 fF.
set data_inputs [get_ports {rst_n hi lo cmp quiet_exp[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $data_inputs
set_load 0.04 [get_ports {sample cmp_clk}]
set_load 0.01 [get_ports {dp[*] dn[*] code[*] valid awake}]

# Budget the ports against clk
set_input_delay -clock clk -max 100 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Drop hold on the asynchronous and static inputs
# hi and lo enter through the two-flop synchroniser. rst_n is released while
# the gated clock is stopped and the synchroniser holds zeros. quiet_exp is a
# pin setting and is treated as static.
set_false_path -hold -from [get_ports {rst_n hi lo quiet_exp[*]}]
