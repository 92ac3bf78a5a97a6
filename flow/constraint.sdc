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

# Budgets count from the edge at the clk port, because the parent's
# registers and this block hang from the same parent tree. The block's own
# insertion delay is then charged against it, as it will be in the chip.
# rst_n is released by a synchronizer in the parent, so its deassertion is
# timed like code (recovery and removal).
set_input_delay -max [expr {0.4 * $period}] -clock clk $data_ports
set_input_delay -min 0 -clock clk $data_ports

# therm is captured by no register. Every bit gates the carrier through a
# kit buffer and the cell's driver chain, which get 40% of the period to
# settle within the symbol.
set_output_delay -max [expr {0.4 * $period}] -clock clk $therm_ports
set_output_delay -min 0 -clock clk $therm_ports
