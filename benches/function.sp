gaydpa whole macro: eight symbols of phase and amplitude through the logic, then reset
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b function.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include ../build/sim/hand/spec/fullcode/typical/cells.spice
.include ../cells/gaydpa_core.spice
.include logic/cosim.spice

* typical's pick
.param trim=8

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier, 0 dBm from 50 ohm, 90 degrees further at each symbol
vphase phase 0 pwl(0 0.000000 6.44444e-08 0.000000 6.45444e-08 1.570796 8.66667e-08 1.570796
+ 8.67667e-08 3.141593 1.08889e-07 3.141593 1.08989e-07 4.712389 1.31111e-07 4.712389
+ 1.31211e-07 0.000000 1.53333e-07 0.000000 1.53433e-07 1.570796 1.75556e-07 1.570796
+ 1.75656e-07 3.141593 1.97778e-07 3.141593 1.97878e-07 4.712389)
brf rf_source 0 v = 0.632 * sin(2 * pi * 9e+08 * time + v(phase))
rrf rf_source rf_in 50

.include macro.sp
.include running.sp

* clock, reset and code through 50 ohm with 100 ps edges
* symbols 31, 16, 31, 0, 31, 8, 24 and 31, then 31 held while the clock stops and rst_n is asserted
vclock clock_source 0 pwl(0 0 2e-08 0 2.01e-08 {vdd} 3.11111e-08 {vdd}
+ 3.12111e-08 0 4.22222e-08 0 4.23222e-08 {vdd} 5.33333e-08 {vdd}
+ 5.34333e-08 0 6.44444e-08 0 6.45444e-08 {vdd} 7.55556e-08 {vdd}
+ 7.56556e-08 0 8.66667e-08 0 8.67667e-08 {vdd} 9.77778e-08 {vdd}
+ 9.78778e-08 0 1.08889e-07 0 1.08989e-07 {vdd} 1.2e-07 {vdd}
+ 1.201e-07 0 1.31111e-07 0 1.31211e-07 {vdd} 1.42222e-07 {vdd}
+ 1.42322e-07 0 1.53333e-07 0 1.53433e-07 {vdd} 1.64444e-07 {vdd}
+ 1.64544e-07 0 1.75556e-07 0 1.75656e-07 {vdd} 1.86667e-07 {vdd}
+ 1.86767e-07 0 1.97778e-07 0 1.97878e-07 {vdd} 2.08889e-07 {vdd}
+ 2.08989e-07 0 2.2e-07 0 2.201e-07 {vdd} 2.31111e-07 {vdd}
+ 2.31211e-07 0)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 5e-09 0 5.1e-09 {vdd} 2.47778e-07 {vdd}
+ 2.47878e-07 0)
rreset reset_source rst_n 50
vcode0 code_source0 0 pwl(0 0 8.88889e-09 0 8.98889e-09 {vdd} 3.11111e-08 {vdd}
+ 3.12111e-08 0 5.33333e-08 0 5.34333e-08 {vdd} 7.55556e-08 {vdd}
+ 7.56556e-08 0 9.77778e-08 0 9.78778e-08 {vdd} 1.2e-07 {vdd}
+ 1.201e-07 0 1.64444e-07 0 1.64544e-07 {vdd})
rcode0 code_source0 code0 50
vcode1 code_source1 0 pwl(0 0 8.88889e-09 0 8.98889e-09 {vdd} 3.11111e-08 {vdd}
+ 3.12111e-08 0 5.33333e-08 0 5.34333e-08 {vdd} 7.55556e-08 {vdd}
+ 7.56556e-08 0 9.77778e-08 0 9.78778e-08 {vdd} 1.2e-07 {vdd}
+ 1.201e-07 0 1.64444e-07 0 1.64544e-07 {vdd})
rcode1 code_source1 code1 50
vcode2 code_source2 0 pwl(0 0 8.88889e-09 0 8.98889e-09 {vdd} 3.11111e-08 {vdd}
+ 3.12111e-08 0 5.33333e-08 0 5.34333e-08 {vdd} 7.55556e-08 {vdd}
+ 7.56556e-08 0 9.77778e-08 0 9.78778e-08 {vdd} 1.2e-07 {vdd}
+ 1.201e-07 0 1.64444e-07 0 1.64544e-07 {vdd})
rcode2 code_source2 code2 50
vcode3 code_source3 0 pwl(0 0 8.88889e-09 0 8.98889e-09 {vdd} 3.11111e-08 {vdd}
+ 3.12111e-08 0 5.33333e-08 0 5.34333e-08 {vdd} 7.55556e-08 {vdd}
+ 7.56556e-08 0 9.77778e-08 0 9.78778e-08 {vdd})
rcode3 code_source3 code3 50
vcode4 code_source4 0 pwl(0 0 8.88889e-09 0 8.98889e-09 {vdd} 7.55556e-08 {vdd}
+ 7.56556e-08 0 9.77778e-08 0 9.78778e-08 {vdd} 1.2e-07 {vdd}
+ 1.201e-07 0 1.42222e-07 0 1.42322e-07 {vdd})
rcode4 code_source4 code4 50

* thick-oxide receivers of the pins, on the core rail as the logic
xreceive_clk clk clk_core vdd_core 0 clock_receiver
xreceive_reset rst_n rst_n_core vdd_core 0 pin_receiver
xreceive_code0 code0 code0_core vdd_core 0 pin_receiver
xreceive_code1 code1 code1_core vdd_core 0 pin_receiver
xreceive_code2 code2 code2_core vdd_core 0 pin_receiver
xreceive_code3 code3 code3_core vdd_core 0 pin_receiver
xreceive_code4 code4 code4_core vdd_core 0 pin_receiver

xlogic clk_core rst_n_core code0_core code1_core code2_core code3_core code4_core
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 vdd_core 0 gaydpa_logic_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = function.txt
set stop = 2.63889e-07
set saved = ( v(out) v(xcore.bit0) v(xcore.bit1) v(xcore.bit2) v(xcore.bit3) v(xcore.bit4) v(xcore.bit5) v(xcore.bit6) v(xcore.bit7) v(xcore.bit8) v(xcore.bit9) v(xcore.bit10) v(xcore.bit11) v(xcore.bit12) v(xcore.bit13) v(xcore.bit14) v(xcore.bit15) v(xcore.bit16) v(xcore.bit17) v(xcore.bit18) v(xcore.bit19) v(xcore.bit20) v(xcore.bit21) v(xcore.bit22) v(xcore.bit23) v(xcore.bit24) v(xcore.bit25) v(xcore.bit26) v(xcore.bit27) v(xcore.bit28) v(xcore.bit29) v(xcore.bit30) )
save $saved
* at most 20 ps a step: against 10 ps the typical full-code power moves 0.011 dB at half the points
tran 2p $stop 0 20p
wrdata $waveforms $saved
quit
.endc
.end
