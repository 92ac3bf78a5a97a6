gaydpa logic behind its pin receivers: codes changing at the clock edge, counted at the edge that takes them
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b pin_timing.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include ../build/sim/hand/spec/fullcode/typical/cells.spice
.include ../cells/gaydpa_core.spice
* from make synth
.include ../build/logic/gaydpa_logic_gates.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* core rail, its decoupling and the bit drivers' filter, as in the core
xregulator vdd vpa vdd_core vdd_core 0 rail_regulator
xdecoupling vdd_core 0 core_decoupling
xrbits vdd_core vdd_bits sky130_fd_pr__res_generic_po w=1 l=2
xcbits0 vdd_bits 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits1 vdd_bits 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits2 vdd_bits 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits3 vdd_bits 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits4 vdd_bits 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits5 vdd_bits 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* pins through 100 ohm with 200 ps edges; rst_n and the even codes change with a clock edge, the odd codes
* 0.4 of a period after one
vclock clock_source 0 pwl(0 0 2e-08 0 2.02e-08 {vdd} 3.11111e-08 {vdd}
+ 3.13111e-08 0 4.22222e-08 0 4.24222e-08 {vdd} 5.33333e-08 {vdd}
+ 5.35333e-08 0 6.44444e-08 0 6.46444e-08 {vdd} 7.55556e-08 {vdd}
+ 7.57556e-08 0 8.66667e-08 0 8.68667e-08 {vdd} 9.77778e-08 {vdd}
+ 9.79778e-08 0 1.08889e-07 0 1.09089e-07 {vdd} 1.2e-07 {vdd}
+ 1.202e-07 0 1.31111e-07 0 1.31311e-07 {vdd} 1.42222e-07 {vdd}
+ 1.42422e-07 0 1.53333e-07 0 1.53533e-07 {vdd} 1.64444e-07 {vdd}
+ 1.64644e-07 0 1.75556e-07 0 1.75756e-07 {vdd} 1.86667e-07 {vdd}
+ 1.86867e-07 0 1.97778e-07 0 1.97978e-07 {vdd} 2.08889e-07 {vdd}
+ 2.09089e-07 0 2.2e-07 0 2.202e-07 {vdd} 2.31111e-07 {vdd}
+ 2.31311e-07 0 2.42222e-07 0 2.42422e-07 {vdd} 2.53333e-07 {vdd}
+ 2.53533e-07 0)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 2e-08 0 2.02e-08 {vdd})
rreset reset_source rst_n 100
vcode0 code_source0 0 pwl(0 {vdd} 4.22222e-08 {vdd} 4.24222e-08 0 7.33333e-08 0
+ 7.35333e-08 {vdd} 8.66667e-08 {vdd} 8.68667e-08 0 1.31111e-07 0
+ 1.31311e-07 {vdd} 1.62222e-07 {vdd} 1.62422e-07 0)
rcode0 code_source0 code0 100
vcode1 code_source1 0 pwl(0 {vdd} 7.33333e-08 {vdd} 7.35333e-08 0 1.17778e-07 0
+ 1.17978e-07 {vdd} 1.31111e-07 {vdd} 1.31311e-07 0 1.75556e-07 0
+ 1.75756e-07 {vdd})
rcode1 code_source1 code1 100
vcode2 code_source2 0 pwl(0 {vdd} 4.22222e-08 {vdd} 4.24222e-08 0 7.33333e-08 0
+ 7.35333e-08 {vdd} 8.66667e-08 {vdd} 8.68667e-08 0 1.17778e-07 0
+ 1.17978e-07 {vdd} 1.62222e-07 {vdd} 1.62422e-07 0 1.75556e-07 0
+ 1.75756e-07 {vdd})
rcode2 code_source2 code2 100
vcode3 code_source3 0 pwl(0 {vdd} 4.22222e-08 {vdd} 4.24222e-08 0 7.33333e-08 0
+ 7.35333e-08 {vdd} 1.17778e-07 {vdd} 1.17978e-07 0 1.75556e-07 0
+ 1.75756e-07 {vdd})
rcode3 code_source3 code3 100
vcode4 code_source4 0 pwl(0 {vdd} 4.22222e-08 {vdd} 4.24222e-08 0 8.66667e-08 0
+ 8.68667e-08 {vdd} 1.17778e-07 {vdd} 1.17978e-07 0 1.62222e-07 0
+ 1.62422e-07 {vdd})
rcode4 code_source4 code4 100

* thick-oxide receivers of the pins, the codes and rst_n delayed past the clock
xreceive_clk clk clk_core vdd_core 0 clock_receiver
xreceive_reset rst_n rst_n_core vdd_core 0 pin_receiver
xreceive_code0 code0 code0_core vdd_core 0 pin_receiver
xreceive_code1 code1 code1_core vdd_core 0 pin_receiver
xreceive_code2 code2 code2_core vdd_core 0 pin_receiver
xreceive_code3 code3 code3_core vdd_core 0 pin_receiver
xreceive_code4 code4 code4_core vdd_core 0 pin_receiver

xlogic clk_core rst_n_core code0_core code1_core code2_core code3_core code4_core
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 vdd_core 0 gaydpa_logic_gates

* the core's bit drivers, enabled, the odd bits behind their RC delay
xdrive0 therm0 vdd_core 0 0 vdd_bits vdd_bits bit0 sky130_fd_sc_hd__and2_2
xdelay1 therm1 therm1_late 0 bit_delay
xdrive1 therm1_late vdd_core 0 0 vdd_bits vdd_bits bit1 sky130_fd_sc_hd__and2_2
xdrive2 therm2 vdd_core 0 0 vdd_bits vdd_bits bit2 sky130_fd_sc_hd__and2_2
xdelay3 therm3 therm3_late 0 bit_delay
xdrive3 therm3_late vdd_core 0 0 vdd_bits vdd_bits bit3 sky130_fd_sc_hd__and2_2
xdrive4 therm4 vdd_core 0 0 vdd_bits vdd_bits bit4 sky130_fd_sc_hd__and2_2
xdelay5 therm5 therm5_late 0 bit_delay
xdrive5 therm5_late vdd_core 0 0 vdd_bits vdd_bits bit5 sky130_fd_sc_hd__and2_2
xdrive6 therm6 vdd_core 0 0 vdd_bits vdd_bits bit6 sky130_fd_sc_hd__and2_2
xdelay7 therm7 therm7_late 0 bit_delay
xdrive7 therm7_late vdd_core 0 0 vdd_bits vdd_bits bit7 sky130_fd_sc_hd__and2_2
xdrive8 therm8 vdd_core 0 0 vdd_bits vdd_bits bit8 sky130_fd_sc_hd__and2_2
xdelay9 therm9 therm9_late 0 bit_delay
xdrive9 therm9_late vdd_core 0 0 vdd_bits vdd_bits bit9 sky130_fd_sc_hd__and2_2
xdrive10 therm10 vdd_core 0 0 vdd_bits vdd_bits bit10 sky130_fd_sc_hd__and2_2
xdelay11 therm11 therm11_late 0 bit_delay
xdrive11 therm11_late vdd_core 0 0 vdd_bits vdd_bits bit11 sky130_fd_sc_hd__and2_2
xdrive12 therm12 vdd_core 0 0 vdd_bits vdd_bits bit12 sky130_fd_sc_hd__and2_2
xdelay13 therm13 therm13_late 0 bit_delay
xdrive13 therm13_late vdd_core 0 0 vdd_bits vdd_bits bit13 sky130_fd_sc_hd__and2_2
xdrive14 therm14 vdd_core 0 0 vdd_bits vdd_bits bit14 sky130_fd_sc_hd__and2_2
xdelay15 therm15 therm15_late 0 bit_delay
xdrive15 therm15_late vdd_core 0 0 vdd_bits vdd_bits bit15 sky130_fd_sc_hd__and2_2
xdrive16 therm16 vdd_core 0 0 vdd_bits vdd_bits bit16 sky130_fd_sc_hd__and2_2
xdelay17 therm17 therm17_late 0 bit_delay
xdrive17 therm17_late vdd_core 0 0 vdd_bits vdd_bits bit17 sky130_fd_sc_hd__and2_2
xdrive18 therm18 vdd_core 0 0 vdd_bits vdd_bits bit18 sky130_fd_sc_hd__and2_2
xdelay19 therm19 therm19_late 0 bit_delay
xdrive19 therm19_late vdd_core 0 0 vdd_bits vdd_bits bit19 sky130_fd_sc_hd__and2_2
xdrive20 therm20 vdd_core 0 0 vdd_bits vdd_bits bit20 sky130_fd_sc_hd__and2_2
xdelay21 therm21 therm21_late 0 bit_delay
xdrive21 therm21_late vdd_core 0 0 vdd_bits vdd_bits bit21 sky130_fd_sc_hd__and2_2
xdrive22 therm22 vdd_core 0 0 vdd_bits vdd_bits bit22 sky130_fd_sc_hd__and2_2
xdelay23 therm23 therm23_late 0 bit_delay
xdrive23 therm23_late vdd_core 0 0 vdd_bits vdd_bits bit23 sky130_fd_sc_hd__and2_2
xdrive24 therm24 vdd_core 0 0 vdd_bits vdd_bits bit24 sky130_fd_sc_hd__and2_2
xdelay25 therm25 therm25_late 0 bit_delay
xdrive25 therm25_late vdd_core 0 0 vdd_bits vdd_bits bit25 sky130_fd_sc_hd__and2_2
xdrive26 therm26 vdd_core 0 0 vdd_bits vdd_bits bit26 sky130_fd_sc_hd__and2_2
xdelay27 therm27 therm27_late 0 bit_delay
xdrive27 therm27_late vdd_core 0 0 vdd_bits vdd_bits bit27 sky130_fd_sc_hd__and2_2
xdrive28 therm28 vdd_core 0 0 vdd_bits vdd_bits bit28 sky130_fd_sc_hd__and2_2
xdelay29 therm29 therm29_late 0 bit_delay
xdrive29 therm29_late vdd_core 0 0 vdd_bits vdd_bits bit29 sky130_fd_sc_hd__and2_2
xdrive30 therm30 vdd_core 0 0 vdd_bits vdd_bits bit30 sky130_fd_sc_hd__and2_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = pin_timing.txt
set stop = 2.36667e-07
set saved = ( v(clk) v(clk_core) v(rst_n) v(rst_n_core) v(vdd_core) v(code0) v(code1) v(code2) v(code3) v(code4) v(code0_core) v(code1_core) v(code2_core) v(code3_core) v(code4_core) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30) )
save $saved
* 100 ps at most between edges, which set their own steps
tran 5p $stop 0 100p
wrdata $waveforms $saved
quit
.endc
.end
