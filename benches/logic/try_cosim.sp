gaydpa logic d_cosim check at 45 MHz

.include "$ROOT/benches/logic/cosim.spice"

* supplies and stimulus
vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0 100p 100p 11.011n 22.222n)
vreset rst_n 0 pwl(0.000n 0 5.000n 0 5.100n {vdd} 168.887n {vdd} 168.987n 0 191.109n 0 191.209n {vdd})
vcode0 code0 0 pwl(0 0 11.111n 0 11.211n {vdd} 33.333n {vdd} 33.433n 0 77.777n 0 77.877n {vdd} 99.999n {vdd} 100.099n 0 122.221n 0 122.321n {vdd})
vcode1 code1 0 pwl(0 0 11.111n 0 11.211n {vdd} 33.333n {vdd} 33.433n 0 99.999n 0 100.099n {vdd})
vcode2 code2 0 pwl(0 0 11.111n 0 11.211n {vdd} 33.333n {vdd} 33.433n 0 77.777n 0 77.877n {vdd})
vcode3 code3 0 pwl(0 0 11.111n 0 11.211n {vdd} 33.333n {vdd} 33.433n 0 99.999n 0 100.099n {vdd})
vcode4 code4 0 pwl(0 0 11.111n 0 11.211n {vdd} 55.555n {vdd} 55.655n 0 99.999n 0 100.099n {vdd})

xlogic clk rst_n code0 code1 code2 code3 code4
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+ therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ vdd 0 gaydpa_logic_cosim

* kit output drivers as the cells' load
xdriver0 therm0 0 0 vdd vdd out0 sky130_fd_sc_hd__buf_2
xdriver1 therm1 0 0 vdd vdd out1 sky130_fd_sc_hd__buf_2
xdriver2 therm2 0 0 vdd vdd out2 sky130_fd_sc_hd__buf_2
xdriver3 therm3 0 0 vdd vdd out3 sky130_fd_sc_hd__buf_2
xdriver4 therm4 0 0 vdd vdd out4 sky130_fd_sc_hd__buf_2
xdriver5 therm5 0 0 vdd vdd out5 sky130_fd_sc_hd__buf_2
xdriver6 therm6 0 0 vdd vdd out6 sky130_fd_sc_hd__buf_2
xdriver7 therm7 0 0 vdd vdd out7 sky130_fd_sc_hd__buf_2
xdriver8 therm8 0 0 vdd vdd out8 sky130_fd_sc_hd__buf_2
xdriver9 therm9 0 0 vdd vdd out9 sky130_fd_sc_hd__buf_2
xdriver10 therm10 0 0 vdd vdd out10 sky130_fd_sc_hd__buf_2
xdriver11 therm11 0 0 vdd vdd out11 sky130_fd_sc_hd__buf_2
xdriver12 therm12 0 0 vdd vdd out12 sky130_fd_sc_hd__buf_2
xdriver13 therm13 0 0 vdd vdd out13 sky130_fd_sc_hd__buf_2
xdriver14 therm14 0 0 vdd vdd out14 sky130_fd_sc_hd__buf_2
xdriver15 therm15 0 0 vdd vdd out15 sky130_fd_sc_hd__buf_2
xdriver16 therm16 0 0 vdd vdd out16 sky130_fd_sc_hd__buf_2
xdriver17 therm17 0 0 vdd vdd out17 sky130_fd_sc_hd__buf_2
xdriver18 therm18 0 0 vdd vdd out18 sky130_fd_sc_hd__buf_2
xdriver19 therm19 0 0 vdd vdd out19 sky130_fd_sc_hd__buf_2
xdriver20 therm20 0 0 vdd vdd out20 sky130_fd_sc_hd__buf_2
xdriver21 therm21 0 0 vdd vdd out21 sky130_fd_sc_hd__buf_2
xdriver22 therm22 0 0 vdd vdd out22 sky130_fd_sc_hd__buf_2
xdriver23 therm23 0 0 vdd vdd out23 sky130_fd_sc_hd__buf_2
xdriver24 therm24 0 0 vdd vdd out24 sky130_fd_sc_hd__buf_2
xdriver25 therm25 0 0 vdd vdd out25 sky130_fd_sc_hd__buf_2
xdriver26 therm26 0 0 vdd vdd out26 sky130_fd_sc_hd__buf_2
xdriver27 therm27 0 0 vdd vdd out27 sky130_fd_sc_hd__buf_2
xdriver28 therm28 0 0 vdd vdd out28 sky130_fd_sc_hd__buf_2
xdriver29 therm29 0 0 vdd vdd out29 sky130_fd_sc_hd__buf_2
xdriver30 therm30 0 0 vdd vdd out30 sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(therm30) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19) v(out20) v(out21) v(out22) v(out23) v(out24) v(out25) v(out26) v(out27) v(out28) v(out29) v(out30)
tran 20p 233.331n
let ones = (v(out0) + v(out1) + v(out2) + v(out3) + v(out4) + v(out5) + v(out6) + v(out7) + v(out8) + v(out9) + v(out10) + v(out11) + v(out12) + v(out13) + v(out14) + v(out15) + v(out16) + v(out17) + v(out18) + v(out19) + v(out20) + v(out21) + v(out22) + v(out23) + v(out24) + v(out25) + v(out26) + v(out27) + v(out28) + v(out29) + v(out30)) / v(vdd)
let cosim_errors = 0
meas tran ones_period1 find ones at=31.111n
if abs(ones_period1 - 0) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_period2 find ones at=53.333n
if abs(ones_period2 - 31) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_period3 find ones at=75.555n
if abs(ones_period3 - 16) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_period4 find ones at=97.777n
if abs(ones_period4 - 0) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_period5 find ones at=119.999n
if abs(ones_period5 - 5) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_period6 find ones at=142.221n
if abs(ones_period6 - 30) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_period7 find ones at=164.443n
if abs(ones_period7 - 31) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_reset_clocked find ones at=170.887n
if abs(ones_reset_clocked - 0) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_release_edge1 find ones at=208.887n
if abs(ones_release_edge1 - 0) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran ones_release_edge2 find ones at=231.109n
if abs(ones_release_edge2 - 31) > 0.1
  let cosim_errors = cosim_errors + 1
end
meas tran therm30_high find v(therm30) at=233n
meas tran supply_high find v(vdd) at=233n
let therm_level = therm30_high / supply_high
print therm_level
print cosim_errors
.endc

.end
