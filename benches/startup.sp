gaydpa start-up, bias at code 0 and then the limiter with the carrier

.include cells/carrier_guard.spice
.include cells/gaydpa_core.spice

.param ramp = 1u

* supplies from zero, code 0 and trim 0 through 1 kohm
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpa vpa 0 pwl(0 0 {ramp} {vpa})
rlow code_low 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* carrier off for the first run
vsrc src 0 sin(0 0 900meg 1u)
rsrc src rf_in 50

xcore rf_in code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low trim0 trim1 trim2 trim3 drain vpa vdd 0 gaydpa_core
xmatch drain vpa out 0 output_match
rload out 0 50

.control
set wr_singlescale
set wr_vecnames

* first run: bias from the supply ramp, coarse steps, long enough past 10 us that the final value is known
save v(xcore.vg2)
tran 20n 20u
rusage time
wrdata vg2.txt v(xcore.vg2)

* second run: the same ramp with the carrier on at its end, the cells at code 0 as the limiter's load
reset
alter @vsrc[sin] = [ 0 0.632 900e6 1u ]
save v(xcore.carrier)
* 50 ps steps hold the carrier's swing within 10 mV of a 10 ps run
tran 50p 1.2u
rusage time
wrdata carrier.txt v(xcore.carrier)
.endc

.end
