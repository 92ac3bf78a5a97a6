gaydpa device stress at trim 15, code 31 held, the carrier stopped for 20 ns
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b stress.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include ../build/sim/hand/spec/fullcode/typical/cells.spice
.include ../cells/gaydpa_core.spice

.param trim=15

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier, 0 dBm from 50 ohm, stopped from 20 to 40 ns with 100 ps edges
venvelope envelope 0 pwl(0 1 2e-08 1 2.01e-08 0 4e-08 0
+ 4.01e-08 1)
brf rf_source 0 v = 0.632 * v(envelope) * sin(2 * pi * 9e+08 * time)
rrf rf_source rf_in 50

.include macro.sp

* code 31 held through 1 kohm
vcode_high code_high 0 {vdd}
rtherm0 code_high therm0 1k
rtherm1 code_high therm1 1k
rtherm2 code_high therm2 1k
rtherm3 code_high therm3 1k
rtherm4 code_high therm4 1k
rtherm5 code_high therm5 1k
rtherm6 code_high therm6 1k
rtherm7 code_high therm7 1k
rtherm8 code_high therm8 1k
rtherm9 code_high therm9 1k
rtherm10 code_high therm10 1k
rtherm11 code_high therm11 1k
rtherm12 code_high therm12 1k
rtherm13 code_high therm13 1k
rtherm14 code_high therm14 1k
rtherm15 code_high therm15 1k
rtherm16 code_high therm16 1k
rtherm17 code_high therm17 1k
rtherm18 code_high therm18 1k
rtherm19 code_high therm19 1k
rtherm20 code_high therm20 1k
rtherm21 code_high therm21 1k
rtherm22 code_high therm22 1k
rtherm23 code_high therm23 1k
rtherm24 code_high therm24 1k
rtherm25 code_high therm25 1k
rtherm26 code_high therm26 1k
rtherm27 code_high therm27 1k
rtherm28 code_high therm28 1k
rtherm29 code_high therm29 1k
rtherm30 code_high therm30 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = stress.txt
set stop = 5.5e-08
set start = 8.88889e-09
* the bench saves every node of the core's transistors
set saved = ( v(drain) v(xcore.vg2) )
save $saved
* 10 ps steps, since the bench reads peaks
tran 2p $stop $start 10p
wrdata $waveforms $saved
quit
.endc
.end
