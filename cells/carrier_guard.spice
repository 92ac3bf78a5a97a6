.subckt carrier_guard carrier enable_early enable_late vdd vss

* idle timer
* every carrier pulse empties idle, and about 94 kohm into 33 fF of gate fills it, so both enables fall
* about 2 ns after the last pulse
xmclear idle carrier vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcharge vdd idle vss sky130_fd_pr__res_high_po w=0.35 l=100
xcidle vdd idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpseen seen idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnseen seen idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* even bits
* waiting rises at once on a loss and falls through about 75 kohm once the carrier is seen, which
* releases the even bits 1.5 ns after the first pulse at ff and -40 C
xmphold waiting seen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnrelease waiting_low seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrrelease waiting waiting_low vss sky130_fd_pr__res_high_po w=0.35 l=80
xcwaiting vss waiting vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpearly enable_early waiting vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnearly enable_early waiting vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* odd bits
* the same again behind enable_early, 1.4 ns later at ff and -40 C, more than a carrier period, so that
* the odd sites start at least a cycle after the even ones
xmplag lagging enable_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnlag lagging_low enable_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlag lagging lagging_low vss sky130_fd_pr__res_high_po w=0.35 l=80
xclagging vss lagging vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmplate enable_late lagging vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnlate enable_late lagging vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail load
* about 3 mA from the rail in place of the cells and the limiter at full code (5.15 against 2.2 mA from vdd at
* ff, -40 C and 1.98 V) for about 200 ns after the carrier goes missing, until the regulator's loop has taken back
* its pass current, armed within a few ns of the carrier's start, and nothing at rest
xmpstopped stopped enable_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xmnstopped stopped enable_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprunning running stopped vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xmnrunning running stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 200 um into 30 um of MIM, half the load left 200 to 240 ns after the stop over the corners. held passes the
* fade switch's threshold slowly, so the load goes over some 50 ns, slower than the loop, and not as a step
xrhold running held vss sky130_fd_pr__res_high_po w=0.35 l=200
xchold held vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* arms the load as the carrier starts: 4 um takes held past 0.9 V 2 ns after enable_early rises at ff and -40 C,
* and is off from the stop on, so that the fade still runs through the resistor
xmparm held stopped vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 um for 3.2 mA at ff and -40 C, 2.5 mA at typical
xrload vdd load_top vss sky130_fd_pr__res_high_po w=5.73 l=10
* both switches 20 um, so that the resistor sets the current
xmnload load_top stopped load_mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnfade load_mid held vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends carrier_guard
