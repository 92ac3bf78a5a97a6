gaydpa model: a limiter settling with the carrier on, for the cell fixture's starting bias
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml model --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice, the extracted array and the other cells to
* cells.spice and one site cut from the extracted array to unit_site.spice, all included below; then in benches/,
* SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b model_limiter.sp

.include ../build/sim/hand/spec/model/typical/header.spice
.include ../build/sim/hand/spec/model/typical/cells.spice
.include ../build/sim/hand/spec/model/typical/unit_site.spice
.include ../cells/gaydpa_core.spice

* typical's vg2 at the middle trim code, and the carrier's wiring beside the sites in the extracted array
.param vg2_pick=1.7169
.param carrier_wiring=2.278e-13

vvdd vdd 0 {vdd}
vrf rf_source 0 sin(0 0.632 900e6)
.include model_drive.sp
xdrive rf_source carrier bit_high vdd_core vdd vpa 0 carrier_drive
* the late edge block starts as after a running carrier, as in the core's benches
.ic v(xdrive.xlimiter.xoutput.quiet)=0 v(xdrive.xlimiter.xoutput.block)=0
vvpa vpa 0 {vpa}
vvg2 vg2 0 {vg2_pick}

* its load: 32 sites with their bits low, as at code 0
xcell0 carrier 0 drain0 vg2 vdd_core 0 unit_site
vdrain0 drain0 0 {vpa}
xcell1 carrier 0 drain1 vg2 vdd_core 0 unit_site
vdrain1 drain1 0 {vpa}
xcell2 carrier 0 drain2 vg2 vdd_core 0 unit_site
vdrain2 drain2 0 {vpa}
xcell3 carrier 0 drain3 vg2 vdd_core 0 unit_site
vdrain3 drain3 0 {vpa}
xcell4 carrier 0 drain4 vg2 vdd_core 0 unit_site
vdrain4 drain4 0 {vpa}
xcell5 carrier 0 drain5 vg2 vdd_core 0 unit_site
vdrain5 drain5 0 {vpa}
xcell6 carrier 0 drain6 vg2 vdd_core 0 unit_site
vdrain6 drain6 0 {vpa}
xcell7 carrier 0 drain7 vg2 vdd_core 0 unit_site
vdrain7 drain7 0 {vpa}
xcell8 carrier 0 drain8 vg2 vdd_core 0 unit_site
vdrain8 drain8 0 {vpa}
xcell9 carrier 0 drain9 vg2 vdd_core 0 unit_site
vdrain9 drain9 0 {vpa}
xcell10 carrier 0 drain10 vg2 vdd_core 0 unit_site
vdrain10 drain10 0 {vpa}
xcell11 carrier 0 drain11 vg2 vdd_core 0 unit_site
vdrain11 drain11 0 {vpa}
xcell12 carrier 0 drain12 vg2 vdd_core 0 unit_site
vdrain12 drain12 0 {vpa}
xcell13 carrier 0 drain13 vg2 vdd_core 0 unit_site
vdrain13 drain13 0 {vpa}
xcell14 carrier 0 drain14 vg2 vdd_core 0 unit_site
vdrain14 drain14 0 {vpa}
xcell15 carrier 0 drain15 vg2 vdd_core 0 unit_site
vdrain15 drain15 0 {vpa}
xcell16 carrier 0 drain16 vg2 vdd_core 0 unit_site
vdrain16 drain16 0 {vpa}
xcell17 carrier 0 drain17 vg2 vdd_core 0 unit_site
vdrain17 drain17 0 {vpa}
xcell18 carrier 0 drain18 vg2 vdd_core 0 unit_site
vdrain18 drain18 0 {vpa}
xcell19 carrier 0 drain19 vg2 vdd_core 0 unit_site
vdrain19 drain19 0 {vpa}
xcell20 carrier 0 drain20 vg2 vdd_core 0 unit_site
vdrain20 drain20 0 {vpa}
xcell21 carrier 0 drain21 vg2 vdd_core 0 unit_site
vdrain21 drain21 0 {vpa}
xcell22 carrier 0 drain22 vg2 vdd_core 0 unit_site
vdrain22 drain22 0 {vpa}
xcell23 carrier 0 drain23 vg2 vdd_core 0 unit_site
vdrain23 drain23 0 {vpa}
xcell24 carrier 0 drain24 vg2 vdd_core 0 unit_site
vdrain24 drain24 0 {vpa}
xcell25 carrier 0 drain25 vg2 vdd_core 0 unit_site
vdrain25 drain25 0 {vpa}
xcell26 carrier 0 drain26 vg2 vdd_core 0 unit_site
vdrain26 drain26 0 {vpa}
xcell27 carrier 0 drain27 vg2 vdd_core 0 unit_site
vdrain27 drain27 0 {vpa}
xcell28 carrier 0 drain28 vg2 vdd_core 0 unit_site
vdrain28 drain28 0 {vpa}
xcell29 carrier 0 drain29 vg2 vdd_core 0 unit_site
vdrain29 drain29 0 {vpa}
xcell30 carrier 0 drain30 vg2 vdd_core 0 unit_site
vdrain30 drain30 0 {vpa}
xcell31 carrier 0 drain31 vg2 vdd_core 0 unit_site
vdrain31 drain31 0 {vpa}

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
