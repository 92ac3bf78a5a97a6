gaydpa logic gates at code 31, 45 MHz

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/logic/gaydpa_logic_gates.spice
.param vdd=1.8
.temp 25

* supplies, the drivers apart so that vdd carries the logic alone
vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}

* stimulus through kit buffers
vclock clk_source 0 pulse(0 {vdd} 0 100p 100p 11.011n 22.222n)
vreset rst_n_source 0 pwl(0 0 5n 0 5.1n {vdd})
vcode code_source 0 {vdd}
xclock clk_source 0 0 drive drive clk sky130_fd_sc_hd__clkbuf_8
xreset rst_n_source 0 0 drive drive rst_n sky130_fd_sc_hd__buf_4
xcode0 code_source 0 0 drive drive code0 sky130_fd_sc_hd__buf_2
xcode1 code_source 0 0 drive drive code1 sky130_fd_sc_hd__buf_2
xcode2 code_source 0 0 drive drive code2 sky130_fd_sc_hd__buf_2
xcode3 code_source 0 0 drive drive code3 sky130_fd_sc_hd__buf_2
xcode4 code_source 0 0 drive drive code4 sky130_fd_sc_hd__buf_2

xlogic clk rst_n code0 code1 code2 code3 code4
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+ therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ vdd 0 gaydpa_logic_gates

* output drivers count as logic, each loaded by a gate input on the driver supply
xdriver0 therm0 0 0 vdd vdd out0 sky130_fd_sc_hd__buf_2
xload0 out0 drive 0 0 drive drive load0 sky130_fd_sc_hd__nand2_1
xdriver1 therm1 0 0 vdd vdd out1 sky130_fd_sc_hd__buf_2
xload1 out1 drive 0 0 drive drive load1 sky130_fd_sc_hd__nand2_1
xdriver2 therm2 0 0 vdd vdd out2 sky130_fd_sc_hd__buf_2
xload2 out2 drive 0 0 drive drive load2 sky130_fd_sc_hd__nand2_1
xdriver3 therm3 0 0 vdd vdd out3 sky130_fd_sc_hd__buf_2
xload3 out3 drive 0 0 drive drive load3 sky130_fd_sc_hd__nand2_1
xdriver4 therm4 0 0 vdd vdd out4 sky130_fd_sc_hd__buf_2
xload4 out4 drive 0 0 drive drive load4 sky130_fd_sc_hd__nand2_1
xdriver5 therm5 0 0 vdd vdd out5 sky130_fd_sc_hd__buf_2
xload5 out5 drive 0 0 drive drive load5 sky130_fd_sc_hd__nand2_1
xdriver6 therm6 0 0 vdd vdd out6 sky130_fd_sc_hd__buf_2
xload6 out6 drive 0 0 drive drive load6 sky130_fd_sc_hd__nand2_1
xdriver7 therm7 0 0 vdd vdd out7 sky130_fd_sc_hd__buf_2
xload7 out7 drive 0 0 drive drive load7 sky130_fd_sc_hd__nand2_1
xdriver8 therm8 0 0 vdd vdd out8 sky130_fd_sc_hd__buf_2
xload8 out8 drive 0 0 drive drive load8 sky130_fd_sc_hd__nand2_1
xdriver9 therm9 0 0 vdd vdd out9 sky130_fd_sc_hd__buf_2
xload9 out9 drive 0 0 drive drive load9 sky130_fd_sc_hd__nand2_1
xdriver10 therm10 0 0 vdd vdd out10 sky130_fd_sc_hd__buf_2
xload10 out10 drive 0 0 drive drive load10 sky130_fd_sc_hd__nand2_1
xdriver11 therm11 0 0 vdd vdd out11 sky130_fd_sc_hd__buf_2
xload11 out11 drive 0 0 drive drive load11 sky130_fd_sc_hd__nand2_1
xdriver12 therm12 0 0 vdd vdd out12 sky130_fd_sc_hd__buf_2
xload12 out12 drive 0 0 drive drive load12 sky130_fd_sc_hd__nand2_1
xdriver13 therm13 0 0 vdd vdd out13 sky130_fd_sc_hd__buf_2
xload13 out13 drive 0 0 drive drive load13 sky130_fd_sc_hd__nand2_1
xdriver14 therm14 0 0 vdd vdd out14 sky130_fd_sc_hd__buf_2
xload14 out14 drive 0 0 drive drive load14 sky130_fd_sc_hd__nand2_1
xdriver15 therm15 0 0 vdd vdd out15 sky130_fd_sc_hd__buf_2
xload15 out15 drive 0 0 drive drive load15 sky130_fd_sc_hd__nand2_1
xdriver16 therm16 0 0 vdd vdd out16 sky130_fd_sc_hd__buf_2
xload16 out16 drive 0 0 drive drive load16 sky130_fd_sc_hd__nand2_1
xdriver17 therm17 0 0 vdd vdd out17 sky130_fd_sc_hd__buf_2
xload17 out17 drive 0 0 drive drive load17 sky130_fd_sc_hd__nand2_1
xdriver18 therm18 0 0 vdd vdd out18 sky130_fd_sc_hd__buf_2
xload18 out18 drive 0 0 drive drive load18 sky130_fd_sc_hd__nand2_1
xdriver19 therm19 0 0 vdd vdd out19 sky130_fd_sc_hd__buf_2
xload19 out19 drive 0 0 drive drive load19 sky130_fd_sc_hd__nand2_1
xdriver20 therm20 0 0 vdd vdd out20 sky130_fd_sc_hd__buf_2
xload20 out20 drive 0 0 drive drive load20 sky130_fd_sc_hd__nand2_1
xdriver21 therm21 0 0 vdd vdd out21 sky130_fd_sc_hd__buf_2
xload21 out21 drive 0 0 drive drive load21 sky130_fd_sc_hd__nand2_1
xdriver22 therm22 0 0 vdd vdd out22 sky130_fd_sc_hd__buf_2
xload22 out22 drive 0 0 drive drive load22 sky130_fd_sc_hd__nand2_1
xdriver23 therm23 0 0 vdd vdd out23 sky130_fd_sc_hd__buf_2
xload23 out23 drive 0 0 drive drive load23 sky130_fd_sc_hd__nand2_1
xdriver24 therm24 0 0 vdd vdd out24 sky130_fd_sc_hd__buf_2
xload24 out24 drive 0 0 drive drive load24 sky130_fd_sc_hd__nand2_1
xdriver25 therm25 0 0 vdd vdd out25 sky130_fd_sc_hd__buf_2
xload25 out25 drive 0 0 drive drive load25 sky130_fd_sc_hd__nand2_1
xdriver26 therm26 0 0 vdd vdd out26 sky130_fd_sc_hd__buf_2
xload26 out26 drive 0 0 drive drive load26 sky130_fd_sc_hd__nand2_1
xdriver27 therm27 0 0 vdd vdd out27 sky130_fd_sc_hd__buf_2
xload27 out27 drive 0 0 drive drive load27 sky130_fd_sc_hd__nand2_1
xdriver28 therm28 0 0 vdd vdd out28 sky130_fd_sc_hd__buf_2
xload28 out28 drive 0 0 drive drive load28 sky130_fd_sc_hd__nand2_1
xdriver29 therm29 0 0 vdd vdd out29 sky130_fd_sc_hd__buf_2
xload29 out29 drive 0 0 drive drive load29 sky130_fd_sc_hd__nand2_1
xdriver30 therm30 0 0 vdd vdd out30 sky130_fd_sc_hd__buf_2
xload30 out30 drive 0 0 drive drive load30 sky130_fd_sc_hd__nand2_1

.control
save vsupply#branch v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19) v(out20) v(out21) v(out22) v(out23) v(out24) v(out25) v(out26) v(out27) v(out28) v(out29) v(out30)
tran 10p 111.110n
let ones = (v(out0) + v(out1) + v(out2) + v(out3) + v(out4) + v(out5) + v(out6) + v(out7) + v(out8) + v(out9) + v(out10) + v(out11) + v(out12) + v(out13) + v(out14) + v(out15) + v(out16) + v(out17) + v(out18) + v(out19) + v(out20) + v(out21) + v(out22) + v(out23) + v(out24) + v(out25) + v(out26) + v(out27) + v(out28) + v(out29) + v(out30)) / 1.8
meas tran ones_edge1 find ones at=31.111n
meas tran ones_edge2 find ones at=53.333n
meas tran ones_end find ones at=110.610n
meas tran supply_current avg vsupply#branch from=66.666n to=111.110n
let idd_logic_ua = -supply_current * 1e6
print idd_logic_ua
.endc

.end
