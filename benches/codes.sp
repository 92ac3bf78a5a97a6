gaydpa 32-code staircase through the logic, each code held one clock period
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b codes.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include ../build/sim/hand/spec/fullcode/typical/cells.spice
.include ../cells/gaydpa_core.spice
.include logic/cosim.spice

* typical's pick
.param trim=8

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier, 0 dBm from 50 ohm
vrf rf_source 0 sin(0 0.632 9e+08)
rrf rf_source rf_in 50

.include macro.sp
.include running.sp

* clock, reset and code through 50 ohm with 100 ps edges
* codes 0 to 31 a clock period each, then 31 held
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
+ 2.31211e-07 0 2.42222e-07 0 2.42322e-07 {vdd} 2.53333e-07 {vdd}
+ 2.53433e-07 0 2.64444e-07 0 2.64544e-07 {vdd} 2.75556e-07 {vdd}
+ 2.75656e-07 0 2.86667e-07 0 2.86767e-07 {vdd} 2.97778e-07 {vdd}
+ 2.97878e-07 0 3.08889e-07 0 3.08989e-07 {vdd} 3.2e-07 {vdd}
+ 3.201e-07 0 3.31111e-07 0 3.31211e-07 {vdd} 3.42222e-07 {vdd}
+ 3.42322e-07 0 3.53333e-07 0 3.53433e-07 {vdd} 3.64444e-07 {vdd}
+ 3.64544e-07 0 3.75556e-07 0 3.75656e-07 {vdd} 3.86667e-07 {vdd}
+ 3.86767e-07 0 3.97778e-07 0 3.97878e-07 {vdd} 4.08889e-07 {vdd}
+ 4.08989e-07 0 4.2e-07 0 4.201e-07 {vdd} 4.31111e-07 {vdd}
+ 4.31211e-07 0 4.42222e-07 0 4.42322e-07 {vdd} 4.53333e-07 {vdd}
+ 4.53433e-07 0 4.64444e-07 0 4.64544e-07 {vdd} 4.75556e-07 {vdd}
+ 4.75656e-07 0 4.86667e-07 0 4.86767e-07 {vdd} 4.97778e-07 {vdd}
+ 4.97878e-07 0 5.08889e-07 0 5.08989e-07 {vdd} 5.2e-07 {vdd}
+ 5.201e-07 0 5.31111e-07 0 5.31211e-07 {vdd} 5.42222e-07 {vdd}
+ 5.42322e-07 0 5.53333e-07 0 5.53433e-07 {vdd} 5.64444e-07 {vdd}
+ 5.64544e-07 0 5.75556e-07 0 5.75656e-07 {vdd} 5.86667e-07 {vdd}
+ 5.86767e-07 0 5.97778e-07 0 5.97878e-07 {vdd} 6.08889e-07 {vdd}
+ 6.08989e-07 0 6.2e-07 0 6.201e-07 {vdd} 6.31111e-07 {vdd}
+ 6.31211e-07 0 6.42222e-07 0 6.42322e-07 {vdd} 6.53333e-07 {vdd}
+ 6.53433e-07 0 6.64444e-07 0 6.64544e-07 {vdd} 6.75556e-07 {vdd}
+ 6.75656e-07 0 6.86667e-07 0 6.86767e-07 {vdd} 6.97778e-07 {vdd}
+ 6.97878e-07 0 7.08889e-07 0 7.08989e-07 {vdd} 7.2e-07 {vdd}
+ 7.201e-07 0 7.31111e-07 0 7.31211e-07 {vdd} 7.42222e-07 {vdd}
+ 7.42322e-07 0 7.53333e-07 0 7.53433e-07 {vdd} 7.64444e-07 {vdd}
+ 7.64544e-07 0 7.75556e-07 0 7.75656e-07 {vdd} 7.86667e-07 {vdd}
+ 7.86767e-07 0 7.97778e-07 0 7.97878e-07 {vdd} 8.08889e-07 {vdd}
+ 8.08989e-07 0 8.2e-07 0 8.201e-07 {vdd} 8.31111e-07 {vdd}
+ 8.31211e-07 0)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 5e-09 0 5.1e-09 {vdd})
rreset reset_source rst_n 50
vcode0 code_source0 0 pwl(0 0 3.11111e-08 0 3.12111e-08 {vdd} 5.33333e-08 {vdd}
+ 5.34333e-08 0 7.55556e-08 0 7.56556e-08 {vdd} 9.77778e-08 {vdd}
+ 9.78778e-08 0 1.2e-07 0 1.201e-07 {vdd} 1.42222e-07 {vdd}
+ 1.42322e-07 0 1.64444e-07 0 1.64544e-07 {vdd} 1.86667e-07 {vdd}
+ 1.86767e-07 0 2.08889e-07 0 2.08989e-07 {vdd} 2.31111e-07 {vdd}
+ 2.31211e-07 0 2.53333e-07 0 2.53433e-07 {vdd} 2.75556e-07 {vdd}
+ 2.75656e-07 0 2.97778e-07 0 2.97878e-07 {vdd} 3.2e-07 {vdd}
+ 3.201e-07 0 3.42222e-07 0 3.42322e-07 {vdd} 3.64444e-07 {vdd}
+ 3.64544e-07 0 3.86667e-07 0 3.86767e-07 {vdd} 4.08889e-07 {vdd}
+ 4.08989e-07 0 4.31111e-07 0 4.31211e-07 {vdd} 4.53333e-07 {vdd}
+ 4.53433e-07 0 4.75556e-07 0 4.75656e-07 {vdd} 4.97778e-07 {vdd}
+ 4.97878e-07 0 5.2e-07 0 5.201e-07 {vdd} 5.42222e-07 {vdd}
+ 5.42322e-07 0 5.64444e-07 0 5.64544e-07 {vdd} 5.86667e-07 {vdd}
+ 5.86767e-07 0 6.08889e-07 0 6.08989e-07 {vdd} 6.31111e-07 {vdd}
+ 6.31211e-07 0 6.53333e-07 0 6.53433e-07 {vdd} 6.75556e-07 {vdd}
+ 6.75656e-07 0 6.97778e-07 0 6.97878e-07 {vdd})
rcode0 code_source0 code0 50
vcode1 code_source1 0 pwl(0 0 5.33333e-08 0 5.34333e-08 {vdd} 9.77778e-08 {vdd}
+ 9.78778e-08 0 1.42222e-07 0 1.42322e-07 {vdd} 1.86667e-07 {vdd}
+ 1.86767e-07 0 2.31111e-07 0 2.31211e-07 {vdd} 2.75556e-07 {vdd}
+ 2.75656e-07 0 3.2e-07 0 3.201e-07 {vdd} 3.64444e-07 {vdd}
+ 3.64544e-07 0 4.08889e-07 0 4.08989e-07 {vdd} 4.53333e-07 {vdd}
+ 4.53433e-07 0 4.97778e-07 0 4.97878e-07 {vdd} 5.42222e-07 {vdd}
+ 5.42322e-07 0 5.86667e-07 0 5.86767e-07 {vdd} 6.31111e-07 {vdd}
+ 6.31211e-07 0 6.75556e-07 0 6.75656e-07 {vdd})
rcode1 code_source1 code1 50
vcode2 code_source2 0 pwl(0 0 9.77778e-08 0 9.78778e-08 {vdd} 1.86667e-07 {vdd}
+ 1.86767e-07 0 2.75556e-07 0 2.75656e-07 {vdd} 3.64444e-07 {vdd}
+ 3.64544e-07 0 4.53333e-07 0 4.53433e-07 {vdd} 5.42222e-07 {vdd}
+ 5.42322e-07 0 6.31111e-07 0 6.31211e-07 {vdd})
rcode2 code_source2 code2 50
vcode3 code_source3 0 pwl(0 0 1.86667e-07 0 1.86767e-07 {vdd} 3.64444e-07 {vdd}
+ 3.64544e-07 0 5.42222e-07 0 5.42322e-07 {vdd})
rcode3 code_source3 code3 50
vcode4 code_source4 0 pwl(0 0 3.64444e-07 0 3.64544e-07 {vdd})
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
set waveforms = codes.txt
set stop = 7.76556e-07
set saved = ( v(out) i(vvpa) v(xcore.bit0) v(xcore.bit1) v(xcore.bit2) v(xcore.bit3) v(xcore.bit4) v(xcore.bit5) v(xcore.bit6) v(xcore.bit7) v(xcore.bit8) v(xcore.bit9) v(xcore.bit10) v(xcore.bit11) v(xcore.bit12) v(xcore.bit13) v(xcore.bit14) v(xcore.bit15) v(xcore.bit16) v(xcore.bit17) v(xcore.bit18) v(xcore.bit19) v(xcore.bit20) v(xcore.bit21) v(xcore.bit22) v(xcore.bit23) v(xcore.bit24) v(xcore.bit25) v(xcore.bit26) v(xcore.bit27) v(xcore.bit28) v(xcore.bit29) v(xcore.bit30) )
save $saved
* at most 20 ps a step: against 10 ps the typical full-code power moves 0.011 dB at half the points
tran 2p $stop 0 20p
wrdata $waveforms $saved
quit
.endc
.end
