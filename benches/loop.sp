limiter self-bias loop gain


vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
rlow code_low 0 1k

* source as in use, quiet
vsrc src 0 dc 0
rsrc src rf_in 50

* loop opened between the inverter output and its feedback resistor
* the choke carries the bias and the capacitor carries the injection
xinput rf_in fb out vdd 0 limiter_input
lbreak out fb 1e9
cinject fb inject 1
vinject inject 0 dc 0 ac 1

* rest of the limiter, loaded by the cells at code 0 and their bias
xoutput out carrier vdd 0 limiter_output
xload carrier code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low vpa vg2 vdd 0 unit_array
xbias code_low code_low code_low code_low vg2 vpa vdd 0 cascode_bias

* closed-loop copy, to check that the opened loop sits at the same bias
vsrc_closed src_closed 0 dc 0
rsrc_closed src_closed rf_closed 50
xclosed rf_closed carrier_closed vdd vdd 0 limiter
xload_closed carrier_closed code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low vpa vg2 vdd 0 unit_array

.control
op
let offset_mv = 1000*(v(xinput.gate) - v(xclosed.xinput.gate))
echo bias_gate_v = $&v(xinput.gate)
echo bias_offset_mv = $&offset_mv

* the return ratio, positive at low frequency, for the post script
ac dec 50 1k 100g
set wr_singlescale
set wr_vecnames
let loop_re = real(-v(out)/v(fb))
let loop_im = imag(-v(out)/v(fb))
wrdata loop_gain.txt loop_re loop_im
.endc

.end
