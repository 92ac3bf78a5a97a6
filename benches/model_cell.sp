gaydpa model: unit sites with their drains held at dc levels, in four groups of 32 behind their own limiters
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml model --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice, the extracted array and the other cells to
* cells.spice and one site cut from the extracted array to unit_site.spice, all included below; then in benches/,
* SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b model_cell.sp

.include ../build/sim/hand/spec/model/typical/header.spice
.include ../build/sim/hand/spec/model/typical/cells.spice
.include ../build/sim/hand/spec/model/typical/unit_site.spice
.include ../cells/gaydpa_core.spice

* typical's vg2 at the middle trim code and at trims 0 and 15, the carrier's wiring beside the sites in the
* extracted array, and the limiter's input bias settled with the carrier on (model_limiter.sp)
.param vg2_pick=1.7169
.param vg2_low=1.5195
.param vg2_high=1.9105
.param carrier_wiring=2.278e-13
.param limiter_bias=0.7375

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vrf rf_source 0 sin(0 0.632 900e6)
.include model_drive.sp
.include model_sites.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = model_cell.txt
set stop = 1e-08
set saved = ( i(vdrain0_0) )
save $saved
tran 2p $stop 0 20p
wrdata $waveforms $saved
quit
.endc
.end
