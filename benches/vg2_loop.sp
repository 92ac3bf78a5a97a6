vg2 buffer loop gain


vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
rlow code_low 0 1k

* reference at trim 0
xreference code_low code_low code_low code_low tap bias_n vpa vdd 0 vg2_reference

* loop opened between the buffer's output and its sense input
* the choke carries the bias and the capacitor carries the injection
xbuffer tap sense local bias_n vpa 0 vg2_buffer
lbreak local sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1

* decoupling, route and the array at code 0 with the carrier at rest
xdecoupling local vg2 0 vg2_decoupling
xload 0 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low vpa vg2 vdd 0 unit_array

* closed-loop copy, to check that the opened loop sits at the same bias
xclosed code_low code_low code_low code_low vg2_closed vpa vdd 0 cascode_bias
xload_closed 0 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low vpa vg2_closed vdd 0 unit_array

.control
op
let offset_mv = 1000*(v(vg2) - v(vg2_closed))
let error_mv = 1000*(v(vg2_closed) - v(tap))
echo vg2_v = $&v(vg2)
echo vg2_offset_mv = $&offset_mv
echo vg2_error_mv = $&error_mv

* the return ratio, positive at low frequency, for the post script
* from 1 Hz, because the output's own pole sits near 20 kHz
ac dec 50 1 10g
set wr_singlescale
set wr_vecnames
let loop_re = real(-v(local)/v(sense))
let loop_im = imag(-v(local)/v(sense))
wrdata loop_gain.txt loop_re loop_im
.endc

.end
