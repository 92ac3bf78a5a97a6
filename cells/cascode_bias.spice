.subckt thick_tg a b on onb vpa vss
* passes taps of 1.3 to 2.1 V, where both devices are near threshold at ss, 2.7 V, -40 C
* wide so that four in series stay under a third of the 30 kohm source budget
xmn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp a onb b vpa sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends thick_tg

.subckt cascode_bias trim0 trim1 trim2 trim3 vg2 vpa vdd vss

* trim level shifters
xshift0 trim0 sel0 selb0 vdd vpa vss level_shifter
xshift1 trim1 sel1 selb1 vdd vpa vss level_shifter
xshift2 trim2 sel2 selb2 vdd vpa vss level_shifter
xshift3 trim3 sel3 selb3 vdd vpa vss level_shifter

* two-diode reference
* 12 kohm keeps the diodes above 10 uA at ss, 2.7 V, -40 C beside the ladder's 35 uA
xrfeed vpa ref vss sky130_fd_pr__res_high_po w=1.41 l=50.86
* l=0.5 as in the cascode so ref follows its threshold, bodies at vss as the cascode's
xmref1 ref ref mid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref2 mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tap ladder, 0.70 to 1.00 of ref in equal ratios
* every piece 1.41 um wide so that heads and bodies track
xrbot0 vss bot1 vss sky130_fd_pr__res_high_po w=1.41 l=41.31
xrbot1 bot1 bot2 vss sky130_fd_pr__res_high_po w=1.41 l=41.31
xrbot2 bot2 bot3 vss sky130_fd_pr__res_high_po w=1.41 l=41.31
xrbot3 bot3 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=41.31
xrseg0 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2.89
xrseg1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.99
xrseg2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=3.09
xrseg3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=3.19
xrseg4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=3.30
xrseg5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=3.40
xrseg6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=3.51
xrseg7 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=3.63
xrseg8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xrseg9 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=3.86
xrseg10 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=3.99
xrseg11 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=4.11
xrseg12 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=4.24
xrseg13 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=4.37
xrseg14 tap14 ref vss sky130_fd_pr__res_high_po w=1.41 l=4.50

* tap select tree, trim0 first
xtg0_0 tap0 pick0_0 selb0 sel0 vpa vss thick_tg
xtg0_1 tap1 pick0_0 sel0 selb0 vpa vss thick_tg
xtg0_2 tap2 pick0_1 selb0 sel0 vpa vss thick_tg
xtg0_3 tap3 pick0_1 sel0 selb0 vpa vss thick_tg
xtg0_4 tap4 pick0_2 selb0 sel0 vpa vss thick_tg
xtg0_5 tap5 pick0_2 sel0 selb0 vpa vss thick_tg
xtg0_6 tap6 pick0_3 selb0 sel0 vpa vss thick_tg
xtg0_7 tap7 pick0_3 sel0 selb0 vpa vss thick_tg
xtg0_8 tap8 pick0_4 selb0 sel0 vpa vss thick_tg
xtg0_9 tap9 pick0_4 sel0 selb0 vpa vss thick_tg
xtg0_10 tap10 pick0_5 selb0 sel0 vpa vss thick_tg
xtg0_11 tap11 pick0_5 sel0 selb0 vpa vss thick_tg
xtg0_12 tap12 pick0_6 selb0 sel0 vpa vss thick_tg
xtg0_13 tap13 pick0_6 sel0 selb0 vpa vss thick_tg
xtg0_14 tap14 pick0_7 selb0 sel0 vpa vss thick_tg
xtg0_15 ref pick0_7 sel0 selb0 vpa vss thick_tg
xtg1_0 pick0_0 pick1_0 selb1 sel1 vpa vss thick_tg
xtg1_1 pick0_1 pick1_0 sel1 selb1 vpa vss thick_tg
xtg1_2 pick0_2 pick1_1 selb1 sel1 vpa vss thick_tg
xtg1_3 pick0_3 pick1_1 sel1 selb1 vpa vss thick_tg
xtg1_4 pick0_4 pick1_2 selb1 sel1 vpa vss thick_tg
xtg1_5 pick0_5 pick1_2 sel1 selb1 vpa vss thick_tg
xtg1_6 pick0_6 pick1_3 selb1 sel1 vpa vss thick_tg
xtg1_7 pick0_7 pick1_3 sel1 selb1 vpa vss thick_tg
xtg2_0 pick1_0 pick2_0 selb2 sel2 vpa vss thick_tg
xtg2_1 pick1_1 pick2_0 sel2 selb2 vpa vss thick_tg
xtg2_2 pick1_2 pick2_1 selb2 sel2 vpa vss thick_tg
xtg2_3 pick1_3 pick2_1 sel2 selb2 vpa vss thick_tg
xtg3_0 pick2_0 vg2 selb3 sel3 vpa vss thick_tg
xtg3_1 pick2_1 vg2 sel3 selb3 vpa vss thick_tg

* vg2 decoupling, 13 pF here beside about 50 pF in the array and its dummy ring
* the 7 copies share one mismatch draw, which does not matter for decoupling
xcdec vg2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7

.ends cascode_bias
