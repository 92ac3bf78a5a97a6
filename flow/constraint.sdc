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
# the clock's source latency carry (pin_timing bench, schematic, fast_cold for
# fast and slow_cold for slow). The code and rst_n receivers' RC delay holds
# every input past the clock. The inputs' delays already count from the pin, so
# the clock's source latency is not added to them. rst_n is released by a
# synchronizer in the parent, so its deassertion is timed like code (recovery
# and removal).
set receivers {
  fast {clock 0.37 data_min 1.45 data_max 2.72}
  slow {clock 0.71 data_min 3.53 data_max 5.86}
}

# sign-off times one corner at a time with its own receivers, and the flow,
# which optimizes both at once, the earliest and latest of either
if {[info exists ::env(FLOW_CORNER)]} {
  set corner [dict get $receivers $::env(FLOW_CORNER)]
  set clock_min [dict get $corner clock]
  set clock_max [dict get $corner clock]
  set data_min [dict get $corner data_min]
  set data_max [dict get $corner data_max]
} else {
  set clock_min [dict get $receivers fast clock]
  set clock_max [dict get $receivers slow clock]
  set data_min [dict get $receivers fast data_min]
  set data_max [dict get $receivers slow data_max]
}

set_clock_latency -source -min $clock_min [get_clocks clk]
set_clock_latency -source -max $clock_max [get_clocks clk]
set_input_delay -max [expr {0.4 * $period + $data_max}] -clock clk -source_latency_included $data_ports
set_input_delay -min $data_min -clock clk -source_latency_included $data_ports

# therm is captured by no register. Every bit gates the carrier through a
# kit buffer and the cell's driver chain, which get 40% of the period to
# settle within the symbol.
set_output_delay -max [expr {0.4 * $period}] -clock clk $therm_ports
set_output_delay -min 0 -clock clk $therm_ports
