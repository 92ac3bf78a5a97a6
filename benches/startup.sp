gaydpa start-up, bias at code 0 and then the limiter with the carrier

.include cells/unit_array.spice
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
* first run: bias from the supply ramp, coarse steps
save v(xcore.vg2) v(vdd)
tran 20n 12u
rusage time
let t_ramp = 1u
let last = length(v(xcore.vg2)) - 1
let final = v(xcore.vg2)[last]
let vdd_value = v(vdd)[last]
set vdd_value = "$&vdd_value"
meas tran v11 find v(xcore.vg2) at=11u
let drift_pct = 100*abs(final - v11)/final
echo vg2_final_v = $&final
echo vg2_drift_pct = $&drift_pct

* last sample outside 1% of the final value
let outside = abs(v(xcore.vg2) - final) gt 0.01*final
let index = vector(length(v(xcore.vg2)))
let last_out = vecmax(outside*index)
let t_vg2 = time[last_out]
let vg2_settle_us = (t_vg2 - t_ramp)/1u
if vg2_settle_us < 0
  let vg2_settle_us = 0
end
if drift_pct < 0.1
  echo vg2_settle_us = $&vg2_settle_us
  set vg2_settle = "$&vg2_settle_us"
else
  echo vg2 still moving over the last microsecond
  set vg2_settle = -1
end

* second run: the same ramp with the carrier on at its end, the cells at code 0 as the limiter's load
reset
alter @vsrc[sin] = [ 0 0.632 900e6 1u ]
save v(xcore.carrier)
* 50 ps steps hold the carrier's swing within 10 mV of a 10 ps run
tran 50p 1.2u
rusage time

* one window per carrier period from the carrier's start, each must reach 10% and 90% of vdd
let period = 1/900e6
let t_on = 1u
let high = 0.9*$vdd_value
let low = 0.1*$vdd_value
let windows = floor((1.2u - t_on)/period)
let window = floor((time - t_on)/period)
let last_fail = -1
let i = 0
while i < windows
  let other = window ne i
  let top = vecmax(v(xcore.carrier) - 10*other)
  let bottom = vecmin(v(xcore.carrier) + 10*other)
  if top < high
    let last_fail = i
  end
  if bottom > low
    let last_fail = i
  end
  let i = i + 1
end
if last_fail < windows - 20
  let limiter_settle_us = (last_fail + 1)*period/1u
  echo limiter_settle_us = $&limiter_settle_us
  set limiter_settle = "$&limiter_settle_us"
else
  echo carrier not rail to rail by the end of the run
  set limiter_settle = -1
end

if $vg2_settle >= 0
  if $limiter_settle >= 0
    let settle_us = $vg2_settle
    if $limiter_settle > $vg2_settle
      let settle_us = $limiter_settle
    end
    echo settle_us = $&settle_us
  end
end
.endc

.end
