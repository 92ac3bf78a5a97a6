gaydpa core rail through the regulator's mode change, vdd swept from 1.62 to 1.98 V and back, code 0, carrier off
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice and the extracted array and the other cells
* to cells.spice, both included below; then in benches/, SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b rail_mode.sp

.include ../build/sim/hand/spec/fullcode/typical/header.spice
.include ../build/sim/hand/spec/fullcode/typical/cells.spice
.include ../cells/gaydpa_core.spice

.param trim=8

* vdd swept at 18 mV/us, slow against the regulator's loops, whatever the corner's own vdd
vvdd vdd 0 pwl(0 1.62 2u 1.62 22u 1.98 23u 1.98
+ 43u 1.62 45u 1.62)
vvpa vpa 0 {vpa}

* carrier off
vrf rf_source 0 0
rrf rf_source rf_in 50

.include macro.sp
.include running.sp

* code 0 through 1 kohm
rtherm0 0 therm0 1k
rtherm1 0 therm1 1k
rtherm2 0 therm2 1k
rtherm3 0 therm3 1k
rtherm4 0 therm4 1k
rtherm5 0 therm5 1k
rtherm6 0 therm6 1k
rtherm7 0 therm7 1k
rtherm8 0 therm8 1k
rtherm9 0 therm9 1k
rtherm10 0 therm10 1k
rtherm11 0 therm11 1k
rtherm12 0 therm12 1k
rtherm13 0 therm13 1k
rtherm14 0 therm14 1k
rtherm15 0 therm15 1k
rtherm16 0 therm16 1k
rtherm17 0 therm17 1k
rtherm18 0 therm18 1k
rtherm19 0 therm19 1k
rtherm20 0 therm20 1k
rtherm21 0 therm21 1k
rtherm22 0 therm22 1k
rtherm23 0 therm23 1k
rtherm24 0 therm24 1k
rtherm25 0 therm25 1k
rtherm26 0 therm26 1k
rtherm27 0 therm27 1k
rtherm28 0 therm28 1k
rtherm29 0 therm29 1k
rtherm30 0 therm30 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = rail_mode.txt
set stop = 45u
set saved = ( v(vdd) v(vdd_core) v(xcore.xregulator.low) )
save $saved
* 20 ns steps at most, since nothing switches faster than the mode with the carrier off
tran 10n $stop 0 20n
wrdata $waveforms $saved
quit
.endc
.end
