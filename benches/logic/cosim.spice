.subckt gaydpa_logic_cosim clk rst_n code0 code1 code2 code3 code4
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ supply vss

* d_cosim takes each vector msb first: in[6] is clk, in[5] rst_n, in[4:0] code
ainput [%vd(clk vss) %vd(rst_n vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss)
+ %vd(code1 vss) %vd(code0 vss)]
+ [dclk drst_n dcode4 dcode3 dcode2 dcode1 dcode0] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

alogic [dclk drst_n dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23
+ dtherm22 dtherm21 dtherm20 dtherm19 dtherm18 dtherm17 dtherm16 dtherm15
+ dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8 dtherm7
+ dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0] logic_core
* ngspice opens the library from its working folder, benches/ by hand; the benches write the whole path
.model logic_core d_cosim simulation="../build/cosim/gaydpa_logic.so" delay=100p

* the flops' outputs swing to the logic's supply, the core rail
aoutput [dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23
+ dtherm22 dtherm21 dtherm20 dtherm19 dtherm18 dtherm17 dtherm16 dtherm15
+ dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8 dtherm7
+ dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0]
+ [%vd(level30 vss) %vd(level29 vss) %vd(level28 vss) %vd(level27 vss)
+ %vd(level26 vss) %vd(level25 vss) %vd(level24 vss) %vd(level23 vss)
+ %vd(level22 vss) %vd(level21 vss) %vd(level20 vss) %vd(level19 vss)
+ %vd(level18 vss) %vd(level17 vss) %vd(level16 vss) %vd(level15 vss)
+ %vd(level14 vss) %vd(level13 vss) %vd(level12 vss) %vd(level11 vss)
+ %vd(level10 vss) %vd(level9 vss) %vd(level8 vss) %vd(level7 vss)
+ %vd(level6 vss) %vd(level5 vss) %vd(level4 vss) %vd(level3 vss)
+ %vd(level2 vss) %vd(level1 vss) %vd(level0 vss)] logic_output
.model logic_output dac_bridge out_low=0 out_high=1 out_undef=0
+ t_rise=100p t_fall=100p
bdrive0 therm0 vss v = v(level0, vss) * v(supply, vss)
bdrive1 therm1 vss v = v(level1, vss) * v(supply, vss)
bdrive2 therm2 vss v = v(level2, vss) * v(supply, vss)
bdrive3 therm3 vss v = v(level3, vss) * v(supply, vss)
bdrive4 therm4 vss v = v(level4, vss) * v(supply, vss)
bdrive5 therm5 vss v = v(level5, vss) * v(supply, vss)
bdrive6 therm6 vss v = v(level6, vss) * v(supply, vss)
bdrive7 therm7 vss v = v(level7, vss) * v(supply, vss)
bdrive8 therm8 vss v = v(level8, vss) * v(supply, vss)
bdrive9 therm9 vss v = v(level9, vss) * v(supply, vss)
bdrive10 therm10 vss v = v(level10, vss) * v(supply, vss)
bdrive11 therm11 vss v = v(level11, vss) * v(supply, vss)
bdrive12 therm12 vss v = v(level12, vss) * v(supply, vss)
bdrive13 therm13 vss v = v(level13, vss) * v(supply, vss)
bdrive14 therm14 vss v = v(level14, vss) * v(supply, vss)
bdrive15 therm15 vss v = v(level15, vss) * v(supply, vss)
bdrive16 therm16 vss v = v(level16, vss) * v(supply, vss)
bdrive17 therm17 vss v = v(level17, vss) * v(supply, vss)
bdrive18 therm18 vss v = v(level18, vss) * v(supply, vss)
bdrive19 therm19 vss v = v(level19, vss) * v(supply, vss)
bdrive20 therm20 vss v = v(level20, vss) * v(supply, vss)
bdrive21 therm21 vss v = v(level21, vss) * v(supply, vss)
bdrive22 therm22 vss v = v(level22, vss) * v(supply, vss)
bdrive23 therm23 vss v = v(level23, vss) * v(supply, vss)
bdrive24 therm24 vss v = v(level24, vss) * v(supply, vss)
bdrive25 therm25 vss v = v(level25, vss) * v(supply, vss)
bdrive26 therm26 vss v = v(level26, vss) * v(supply, vss)
bdrive27 therm27 vss v = v(level27, vss) * v(supply, vss)
bdrive28 therm28 vss v = v(level28, vss) * v(supply, vss)
bdrive29 therm29 vss v = v(level29, vss) * v(supply, vss)
bdrive30 therm30 vss v = v(level30, vss) * v(supply, vss)

.ends gaydpa_logic_cosim
