gaydpa device stress through code steps 0 to 31 and back with the carrier running
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b stress_steps.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include ../build/sim/hand/spec/fullcode/typical/cells.spice
.include ../cells/gaydpa_core.spice

* the highest trim, as the bench's last run
.param trim=15

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier, 0 dBm from 50 ohm
vrf rf_source 0 sin(0 0.632 9e+08)
rrf rf_source rf_in 50

.include macro.sp

* the macro starts at rest, without running.sp, since the bench rates every cycle from t = 0 and forcing the
* guard and the limiter to their running states made the operating point fail at fast_cold, where ngspice's
* transient fallback left a switch's drain, floating at code 0, at 13.9 V. The guard raises the enables 3.5 ns
* after the carrier starts at typical and 7.7 ns at slow_cold, so the first step comes at 12 ns

* every thermometer input steps between codes 0 and 31 through 1 kohm, at the level of the logic's supply, the core rail
vcode_shape code_shape 0 pwl(0 0 1.2e-08 0 1.21e-08 1 2e-08 1
+ 2.01e-08 0 2.85556e-08 0 2.86556e-08 1 3.65556e-08 1
+ 3.66556e-08 0)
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
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = stress_steps.txt
set stop = 4.45556e-08
* the bench saves every node of the core's transistors
set saved = ( v(drain) v(xcore.vg2) )
save $saved
* 10 ps steps, since the bench reads peaks
tran 2p $stop 0 10p
wrdata $waveforms $saved
quit
.endc
.end
