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

* pulse cut
* ends a carrier pulse that the input holds high as it stops, 0.95 ns after it began at ff and -40 C and
* 1.9 ns at ss and -40 C, where the carrier is high for about 0.55 ns. late falls through about 27 kohm
* onto a gate capacitor, whose oxide moves less over the corners than a small MIM
xmpreset late above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay late above late_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdelay late_low vss vss sky130_fd_pr__res_high_po w=0.35 l=28
xcdelay vss late vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcut cut late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncut cut late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* allow, low on a cut or a block
xmpallow allow_top block vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpallow2 allow cut allow_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcallow vdd allow_top vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnallow allow cut vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnallow2 allow block vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* late edge block
* at vdd 1.98 V the input stage's output rests within a few tens of millivolts of the first gain stage's
* trip, so as the carrier stops, mid1 creeps up to mid-rail and gives one pulse about 0.4 ns late, which
* rings the drain past the cascodes' rating as a long pulse does. Block is set once mid1 has stayed under
* the trip of below for 0.8 ns at ff and -40 C (1.2 ns at tt), where it is low for 0.59 ns, and cleared
* only by mid1 falling under the trip of sunk (0.77 V at ff, the second stage's being 0.85 V) within that
* time after a pulse, which a creeping mid1 never does
xmpbelow below mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbelow below mid1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpabove above below vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
xmnabove above below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsunk sunk mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsunk sunk mid1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* timer
* a current source rather than a resistor, so that the time is shortest at ff whatever the resistors' corner
xmptimer timer_top above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsource quiet vss timer_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmntimer quiet above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcquiet vss quiet vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpfresh fresh quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
xmnfresh fresh quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* block latch
xmpset block fresh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnclear block sunk clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnclear2 clear_mid fresh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpkeep unblocked block vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnkeep unblocked block vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpkeep2 block unblocked vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnkeep2 block unblocked vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate capacitors against kicks
* without them the mid1 edges kicked these small nodes up to 0.2 V past the rails at fast_cold
xcabove vss above vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsunk vss sunk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcclear vss clear_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* block's is the largest, since fresh's rise at the carrier's return lifts block over the rail
xcblock vss block vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcunblocked vss unblocked vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second gain stage, a nand with allow
* 4 um over 32 um against the inverter's 4 um, since a narrower bottom device raised the duty at ff more than at tt
xmp2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmp2allow mid2 allow vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2 mid2 mid1 stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2allow stack allow vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* stack is held at vss while mid1 is low. Tied to mid2 through a pfet instead, it sat at the rail while allow
* was low, and allow's rise at the carrier's return kicked it to 2.12 V at fast_cold
xmnhold stack below vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* H-tree driver, a fan-out near 4 into about 0.5 pF of tree and NAND inputs
xmp3 carrier mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn3 carrier mid2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends limiter_output
