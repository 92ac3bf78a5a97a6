gaydpa logic current at code 31, loaded by the core's bit buffers
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b fullcode_logic.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bit_delay.spice
* from make synth
.include ../build/logic/gaydpa_logic_gates.spice

vvdd vdd 0 {vdd}

* clock and reset through 50 ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 8n 100p 100p 1.10111e-08 2.22222e-08)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
rreset reset_source rst_n 50

* code 31 through 50 ohm
vcode0 code_source0 0 {vdd}
rcode0 code_source0 code0 50
vcode1 code_source1 0 {vdd}
rcode1 code_source1 code1 50
vcode2 code_source2 0 {vdd}
rcode2 code_source2 code2 50
vcode3 code_source3 0 {vdd}
rcode3 code_source3 code3 50
vcode4 code_source4 0 {vdd}
rcode4 code_source4 code4 50

xlogic clk rst_n code0 code1 code2 code3 code4
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 vdd 0 gaydpa_logic_gates

* each bit's and gate in the core, enabled, the odd bits behind their RC delay
xload0 therm0 vdd 0 0 vdd vdd bit0 sky130_fd_sc_hd__and2_2
xdelay1 therm1 late1 0 bit_delay
xload1 late1 vdd 0 0 vdd vdd bit1 sky130_fd_sc_hd__and2_2
xload2 therm2 vdd 0 0 vdd vdd bit2 sky130_fd_sc_hd__and2_2
xdelay3 therm3 late3 0 bit_delay
xload3 late3 vdd 0 0 vdd vdd bit3 sky130_fd_sc_hd__and2_2
xload4 therm4 vdd 0 0 vdd vdd bit4 sky130_fd_sc_hd__and2_2
xdelay5 therm5 late5 0 bit_delay
xload5 late5 vdd 0 0 vdd vdd bit5 sky130_fd_sc_hd__and2_2
xload6 therm6 vdd 0 0 vdd vdd bit6 sky130_fd_sc_hd__and2_2
xdelay7 therm7 late7 0 bit_delay
xload7 late7 vdd 0 0 vdd vdd bit7 sky130_fd_sc_hd__and2_2
xload8 therm8 vdd 0 0 vdd vdd bit8 sky130_fd_sc_hd__and2_2
xdelay9 therm9 late9 0 bit_delay
xload9 late9 vdd 0 0 vdd vdd bit9 sky130_fd_sc_hd__and2_2
xload10 therm10 vdd 0 0 vdd vdd bit10 sky130_fd_sc_hd__and2_2
xdelay11 therm11 late11 0 bit_delay
xload11 late11 vdd 0 0 vdd vdd bit11 sky130_fd_sc_hd__and2_2
xload12 therm12 vdd 0 0 vdd vdd bit12 sky130_fd_sc_hd__and2_2
xdelay13 therm13 late13 0 bit_delay
xload13 late13 vdd 0 0 vdd vdd bit13 sky130_fd_sc_hd__and2_2
xload14 therm14 vdd 0 0 vdd vdd bit14 sky130_fd_sc_hd__and2_2
xdelay15 therm15 late15 0 bit_delay
xload15 late15 vdd 0 0 vdd vdd bit15 sky130_fd_sc_hd__and2_2
xload16 therm16 vdd 0 0 vdd vdd bit16 sky130_fd_sc_hd__and2_2
xdelay17 therm17 late17 0 bit_delay
xload17 late17 vdd 0 0 vdd vdd bit17 sky130_fd_sc_hd__and2_2
xload18 therm18 vdd 0 0 vdd vdd bit18 sky130_fd_sc_hd__and2_2
xdelay19 therm19 late19 0 bit_delay
xload19 late19 vdd 0 0 vdd vdd bit19 sky130_fd_sc_hd__and2_2
xload20 therm20 vdd 0 0 vdd vdd bit20 sky130_fd_sc_hd__and2_2
xdelay21 therm21 late21 0 bit_delay
xload21 late21 vdd 0 0 vdd vdd bit21 sky130_fd_sc_hd__and2_2
xload22 therm22 vdd 0 0 vdd vdd bit22 sky130_fd_sc_hd__and2_2
xdelay23 therm23 late23 0 bit_delay
xload23 late23 vdd 0 0 vdd vdd bit23 sky130_fd_sc_hd__and2_2
xload24 therm24 vdd 0 0 vdd vdd bit24 sky130_fd_sc_hd__and2_2
xdelay25 therm25 late25 0 bit_delay
xload25 late25 vdd 0 0 vdd vdd bit25 sky130_fd_sc_hd__and2_2
xload26 therm26 vdd 0 0 vdd vdd bit26 sky130_fd_sc_hd__and2_2
xdelay27 therm27 late27 0 bit_delay
xload27 late27 vdd 0 0 vdd vdd bit27 sky130_fd_sc_hd__and2_2
xload28 therm28 vdd 0 0 vdd vdd bit28 sky130_fd_sc_hd__and2_2
xdelay29 therm29 late29 0 bit_delay
xload29 late29 vdd 0 0 vdd vdd bit29 sky130_fd_sc_hd__and2_2
xload30 therm30 vdd 0 0 vdd vdd bit30 sky130_fd_sc_hd__and2_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = fullcode_logic.txt
set saved = ( i(vvdd) v(therm30) )
save $saved
* four clock periods
tran 2p 8.88889e-08 0 50p
wrdata $waveforms $saved
quit
.endc
.end
