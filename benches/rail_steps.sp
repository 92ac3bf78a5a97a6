gaydpa core rail through code steps 0 to 31 and back with the carrier running, trim 15
* by hand at fast_cold: in the root, signoff sim signoff/gaydpa.toml stress --corner fast_cold --out build/sim/hand_fast
* writes the kit's fast_cold corner, .temp, vdd and vpa 3.6 V to header.spice and the extracted array and the other
* cells to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand_fast/spice ngspice -b rail_steps.sp

.include ../build/sim/hand_fast/spec/stress/fast_cold_vpa_3.6/header.spice
.include ../build/sim/hand_fast/spec/stress/fast_cold_vpa_3.6/cells.spice
.include ../cells/rail_regulator.spice
.include ../cells/gaydpa_core.spice

.param trim=15

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier, 0 dBm from 50 ohm
vrf rf_source 0 sin(0 0.632 9e+08)
rrf rf_source rf_in 50

.include macro.sp

* code 0 while the limiter and the rail settle, code 31 from 200 ns, code 0 again from 450 ns
vcode_step code_step 0 pwl(0 0 200n 0 200.1n {vdd} 450n {vdd} 450.1n 0)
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
save v(xcore.vdd_core)
tran 20p 700n
meas tran rail_code0_v avg v(xcore.vdd_core) from=150n to=200n
meas tran rail_rise_min_v min v(xcore.vdd_core) from=200n to=450n
meas tran rail_code31_v avg v(xcore.vdd_core) from=400n to=450n
meas tran rail_fall_max_v max v(xcore.vdd_core) from=450n to=700n
meas tran rail_end_v avg v(xcore.vdd_core) from=650n to=700n
meas tran rail_max_v max v(xcore.vdd_core) from=150n to=700n
wrdata rail_steps.txt v(xcore.vdd_core)
.endc

.end
