gaydpa model: a limiter settling with the carrier on, for the cell fixture's starting bias
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml model --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice, the extracted array and the other cells to
* cells.spice and one site cut from the extracted array to unit_site.spice, all included below; then in benches/,
* SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b model_limiter.sp

.include ../build/sim/hand/spec/model/typical/header.spice
.include ../build/sim/hand/spec/model/typical/cells.spice

* no h-tree here: the input stage's bias does not see the limiter's load
.param carrier_wiring=0

vvdd vdd 0 {vdd}
vrf rf_source 0 sin(0 0.632 900e6)
.include model_drive.sp
xdrive rf_source carrier bit_high vdd_core vdd 0 carrier_drive
* about the nand inputs of 32 sites
cload carrier 0 0.6p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set waveforms = model_limiter.txt
set stop = 1e-07
set saved = ( v(xdrive.xlimiter.xinput.gate) )
save $saved
tran 2p $stop 0 50p
wrdata $waveforms $saved
quit
.endc
.end
