gaydpa core rail through code steps 0 to 31 and back with the carrier running, at the corner's trim pick
* by hand at slow_cold: in the root, signoff sim signoff/gaydpa.toml fullcode --corner slow_cold --out build/sim/hand_slow
* writes the kit's slow_cold corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand_slow/spice ngspice -b rail_steps.sp
* with trim set to the pick that the fullcode run printed

.include ../build/sim/hand_slow/spec/fullcode/slow_cold/header.spice
.include ../build/sim/hand_slow/spec/fullcode/slow_cold/cells.spice
.include ../cells/gaydpa_core.spice

.param trim=8

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier, 0 dBm from 50 ohm
vrf rf_source 0 sin(0 0.632 9e+08)
rrf rf_source rf_in 50

.include macro.sp
.include running.sp

* code 0 while the limiter and the rail settle, code 31 from 300 ns, code 0 again from 550 ns, at the rail's level
vcode_shape code_shape 0 pwl(0 0 300n 0 300.1n 1 550n 1 550.1n 0)
bcode_step code_step 0 v = v(code_shape) * v(vdd_core)
rtherm0 code_step therm0 1k
rtherm1 code_step therm1 1k
rtherm2 code_step therm2 1k
rtherm3 code_step therm3 1k
rtherm4 code_step therm4 1k
rtherm5 code_step therm5 1k
rtherm6 code_step therm6 1k
rtherm7 code_step therm7 1k
rtherm8 code_step therm8 1k
rtherm9 code_step therm9 1k
rtherm10 code_step therm10 1k
rtherm11 code_step therm11 1k
rtherm12 code_step therm12 1k
rtherm13 code_step therm13 1k
rtherm14 code_step therm14 1k
rtherm15 code_step therm15 1k
rtherm16 code_step therm16 1k
rtherm17 code_step therm17 1k
rtherm18 code_step therm18 1k
rtherm19 code_step therm19 1k
rtherm20 code_step therm20 1k
rtherm21 code_step therm21 1k
rtherm22 code_step therm22 1k
rtherm23 code_step therm23 1k
rtherm24 code_step therm24 1k
rtherm25 code_step therm25 1k
rtherm26 code_step therm26 1k
rtherm27 code_step therm27 1k
rtherm28 code_step therm28 1k
rtherm29 code_step therm29 1k
rtherm30 code_step therm30 1k

.control
set wr_singlescale
set wr_vecnames
save v(vdd_core)
tran 2p 800n 0 20p

* the rail over one carrier period 10 ns after each step, against its mean over the last 40 ns before the next
meas tran rail_code0_v avg v(vdd_core) from=260n to=300n
meas tran rail_rise_10ns_v avg v(vdd_core) from=310n to=311.111n
meas tran rail_rise_min_v min v(vdd_core) from=300n to=550n
meas tran rail_code31_v avg v(vdd_core) from=510n to=550n
meas tran rail_fall_10ns_v avg v(vdd_core) from=560n to=561.111n
meas tran rail_fall_max_v max v(vdd_core) from=550n to=800n
meas tran rail_end_v avg v(vdd_core) from=760n to=800n
let rise_error_mv = 1000 * (rail_rise_10ns_v - rail_code31_v)
let fall_error_mv = 1000 * (rail_fall_10ns_v - rail_end_v)
print rise_error_mv fall_error_mv
wrdata rail_steps.txt v(vdd_core)
.endc

.end
