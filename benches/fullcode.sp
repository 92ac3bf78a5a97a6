gaydpa full code at the corner, at the trim code picked for its process
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b fullcode.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include ../build/sim/hand/spec/fullcode/typical/cells.spice
.include ../cells/gaydpa_core.spice

* typical's pick
.param trim=8

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier, 0 dBm from 50 ohm
vrf rf_source 0 sin(0 0.632 9e+08)
rrf rf_source rf_in 50

.include macro.sp
.include running.sp

* code 31 held through 1 kohm from the logic's supply, the core rail
rtherm0 vdd_core therm0 1k
rtherm1 vdd_core therm1 1k
rtherm2 vdd_core therm2 1k
rtherm3 vdd_core therm3 1k
rtherm4 vdd_core therm4 1k
rtherm5 vdd_core therm5 1k
rtherm6 vdd_core therm6 1k
rtherm7 vdd_core therm7 1k
rtherm8 vdd_core therm8 1k
rtherm9 vdd_core therm9 1k
rtherm10 vdd_core therm10 1k
rtherm11 vdd_core therm11 1k
rtherm12 vdd_core therm12 1k
rtherm13 vdd_core therm13 1k
rtherm14 vdd_core therm14 1k
rtherm15 vdd_core therm15 1k
rtherm16 vdd_core therm16 1k
rtherm17 vdd_core therm17 1k
rtherm18 vdd_core therm18 1k
rtherm19 vdd_core therm19 1k
rtherm20 vdd_core therm20 1k
rtherm21 vdd_core therm21 1k
rtherm22 vdd_core therm22 1k
rtherm23 vdd_core therm23 1k
rtherm24 vdd_core therm24 1k
rtherm25 vdd_core therm25 1k
rtherm26 vdd_core therm26 1k
rtherm27 vdd_core therm27 1k
rtherm28 vdd_core therm28 1k
rtherm29 vdd_core therm29 1k
rtherm30 vdd_core therm30 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = fullcode.txt
set stop = 4e-08
* the array's nets as extracted; the bench names them as its netlist has them
set saved = ( v(out) v(drain) i(vvpa) i(vvdd) v(xcore.xarray.xsite0_gate) v(xcore.vg2) )
save $saved
* at most 20 ps a step: against 10 ps the typical full-code power moves 0.011 dB at half the points
tran 2p $stop 0 20p
wrdata $waveforms $saved
quit
.endc
.end
