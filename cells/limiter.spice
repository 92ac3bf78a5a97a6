* the self-biased input stage runs from vdd and the gain stages from the lower core rail,
* whose drop also lowers the first gain stage's trip below the self-bias point
.subckt limiter rf_in carrier vdd_input vdd vss
xinput rf_in first first vdd_input vss limiter_input
xoutput first carrier vdd vss limiter_output
.ends limiter

* the loop bench opens fb from out, so keep this split
.subckt limiter_input rf_in fb out vdd vss

* 50 ohm termination, four 200 ohm legs because one leg's head alone is near 60 ohm
xrterm0 rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm1 rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm2 rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrterm3 rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* coupling, 1 pF
xccouple rf_in gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* self-biased inverter
* 40 kohm with the 1 pF coupling sets the loop's dominant pole near 4 MHz
xrfb fb gate vss sky130_fd_pr__res_high_po w=0.69 l=83.81
* minimum-length pair at 2:1, about 0.1 mA at its trip point
xmp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn out gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends limiter_input

.subckt limiter_output in carrier vdd vss

* gain inverters
* the first one's nfet is 1.25 um, not 1 um, so its trip sits below the self-bias point
* and the carrier rests low without an input, which holds every switch off
xmp1 mid1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 mid1 in vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmp2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* H-tree driver, a fan-out near 4 into about 0.5 pF of tree and NAND inputs
xmp3 carrier mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn3 carrier mid2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends limiter_output
