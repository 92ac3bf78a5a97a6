yosys -import

set liberty $::env(LOGIC_LIBERTY)

read_liberty -lib $liberty

read_slang --top gaydpa_logic {*}$::env(LOGIC_RTL)
hierarchy -check -top gaydpa_logic
synth -flatten -top gaydpa_logic

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# tie cells, so the netlist never holds a bare constant
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $::env(LOGIC_JSON)
