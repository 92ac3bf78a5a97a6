.subckt gaydpa_logic_cosim clk rst_n code0 code1 code2 code3 code4
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ vdd vss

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

aoutput [dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23
+ dtherm22 dtherm21 dtherm20 dtherm19 dtherm18 dtherm17 dtherm16 dtherm15
+ dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8 dtherm7
+ dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0]
+ [%vd(therm30 vss) %vd(therm29 vss) %vd(therm28 vss) %vd(therm27 vss)
+ %vd(therm26 vss) %vd(therm25 vss) %vd(therm24 vss) %vd(therm23 vss)
+ %vd(therm22 vss) %vd(therm21 vss) %vd(therm20 vss) %vd(therm19 vss)
+ %vd(therm18 vss) %vd(therm17 vss) %vd(therm16 vss) %vd(therm15 vss)
+ %vd(therm14 vss) %vd(therm13 vss) %vd(therm12 vss) %vd(therm11 vss)
+ %vd(therm10 vss) %vd(therm9 vss) %vd(therm8 vss) %vd(therm7 vss)
+ %vd(therm6 vss) %vd(therm5 vss) %vd(therm4 vss) %vd(therm3 vss)
+ %vd(therm2 vss) %vd(therm1 vss) %vd(therm0 vss)] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise=100p t_fall=100p

.ends gaydpa_logic_cosim
