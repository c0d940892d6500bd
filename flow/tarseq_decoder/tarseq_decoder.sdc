# Timing constraints of the decoder
current_design tarseq_decoder

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name sclk -period 20.0 [get_ports sclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The CLK domain reads the image only while the synchronised SLOAD holds it
# still, and the image register takes SLOAD only as a shift enable, so no path
# between the two clocks needs timing.
set_clock_groups -name serial_load -asynchronous -group {clk} -group {sclk}

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set clk_outside [at_mean_arrival clk]
set sclk_outside [at_mean_arrival sclk]
set code_ports [get_ports {code[*]}]
set clk_outputs [get_ports {t[*] b[*] table_ok}]

set_input_delay {*}$clk_outside -max 2.0 $code_ports
set_input_delay {*}$clk_outside -min 0.1 $code_ports

# T and B leave on the falling CLK edge, and the driver's retimer takes them
# on the next rising edge, so they have half a period less the budget here.
set_output_delay {*}$clk_outside -max 2.0 $clk_outputs
set_output_delay {*}$clk_outside -min 0.0 $clk_outputs

set_input_delay {*}$sclk_outside -max 2.0 [get_ports sdi]
set_input_delay {*}$sclk_outside -min 0.1 [get_ports sdi]
set_output_delay {*}$sclk_outside -max 2.0 [get_ports sdo]
set_output_delay {*}$sclk_outside -min 0.0 [get_ports sdo]

# RST_N and SLOAD are asynchronous. The CLK domain takes each through two
# flops, and the host keeps SCLK still for four CLK cycles after either one
# changes, so both keep a bound of one CLK period and no hold check. They are
# given both clocks, because the groups would otherwise cut every path into
# the image register.
set async_ports [get_ports {rst_n sload}]
set_input_delay 0.0 -clock clk $async_ports
set_input_delay 0.0 -clock sclk -add_delay $async_ports
set_max_delay 10.0 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports
