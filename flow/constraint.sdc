current_design gaydpa_logic

set period 22.222
set clock_port [get_ports {in[6]}]
set data_ports [get_ports {in[5] in[4] in[3] in[2] in[1] in[0]}]
set therm_ports [get_ports {therm[*]}]

create_clock -name clk -period $period $clock_port

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {in[*]}]
set_load 0.010 $therm_ports

# Budgets count from the edge at the macro's clk pin, because the parent's
# registers and the macro hang from the same parent tree. The pins reach this
# block through the macro's thick-oxide receivers, which the inputs' delays and
# the clock's source latency carry: 0.175 to 0.295 ns for the clock receiver and
# 1.15 to 3.50 ns for the code and rst_n receivers, whose two long-channel
# inverters hold every input past the clock (pin_timing bench at fast_cold and
# slow_cold, schematic). The inputs' delays already count from the pin, so the
# clock's source latency is not added to them. rst_n is released by a
# synchronizer in the parent, so its deassertion is timed like code (recovery
# and removal).
set_clock_latency -source -min 0.175 [get_clocks clk]
set_clock_latency -source -max 0.295 [get_clocks clk]
set_input_delay -max [expr {0.4 * $period + 3.50}] -clock clk -source_latency_included $data_ports
set_input_delay -min 1.15 -clock clk -source_latency_included $data_ports

# therm is captured by no register. Every bit gates the carrier through a
# kit buffer and the cell's driver chain, which get 40% of the period to
# settle within the symbol.
set_output_delay -max [expr {0.4 * $period}] -clock clk $therm_ports
set_output_delay -min 0 -clock clk $therm_ports
