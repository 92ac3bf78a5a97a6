.subckt thick_tg a b on onb vpa vss
* passes taps of 1.3 to 2.1 V, where both devices are near threshold at ss, 2.7 V, -40 C
* wide so that four in series stay under a third of the 30 kohm source budget
xmn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp a onb b vpa sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends thick_tg

.subckt vg2_reference trim0 trim1 trim2 trim3 tap bias_n vpa vdd vss

* trim level shifters
xshift0 trim0 sel0 selb0 vdd vpa vss level_shifter
xshift1 trim1 sel1 selb1 vdd vpa vss level_shifter
xshift2 trim2 sel2 selb2 vdd vpa vss level_shifter
xshift3 trim3 sel3 selb3 vdd vpa vss level_shifter

* feed current, a beta multiplier
* its current goes as 1/(mobility R^2), so it rises with temperature and not with vpa
* pfets 4 um long, because at 2 um their channel-length modulation put 108 mV on ref from 2.7 to 3.6 V at ff, 85 C
xmtop_diode bias_p bias_p vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmtop_copy bias_n bias_p vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmbot_diode bias_n bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four times the diode, 5.0 to 8.6 uA over the corners with 14.1 kohm of degeneration
xmbot_wide bias_p bias_n degen vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdegen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=60

* start-up
* the loop also rests with no current, so a weak pull-up holds the kick on until the diodes conduct
* the kick ends on mid, not bias_n, so that it also speeds the charge of ref
xmstart_pull start vss vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmstart_sense start mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstart_kick bias_p start bias_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two-diode reference
* eight times the loop's current, 38 to 67 uA over the corners, of which the ladder takes about 30 uA
xmfeed ref bias_p vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=256 l=4 ad=74.24 as=74.24 pd=512.58 ps=512.58
* l=0.5 as in the cascode so ref follows its threshold, bodies at vss as the cascode's
* narrow for an overdrive near 0.25 V, whose rise with the feed current at 85 C makes up the cells' loss of mobility
xmref1 ref ref mid vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmref2 mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tap ladder, 0.72 to 0.90 of ref in equal ratios of 1.54%, with about 1.2 um of head resistance a piece
* it stops short of ref because at ss, 85 C and 3.6 V a vg2 near ref lifts the off switches' drains to 1.95 V
* when a code step swings the drain, and the picks (5 at ff, 8 at tt, 10 at ss in the clean-clone CI run) sit inside the probes
* 1.5 times the first cut's resistance, so that the ladder leaves the diodes about 10 uA at ss, -40 C
* every piece 1.41 um wide so that heads and bodies track
xrbot0 vss bot1 vss sky130_fd_pr__res_high_po w=1.41 l=61.97
xrbot1 bot1 bot2 vss sky130_fd_pr__res_high_po w=1.41 l=61.97
xrbot2 bot2 bot3 vss sky130_fd_pr__res_high_po w=1.41 l=61.97
xrbot3 bot3 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=61.97
xrseg0 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=2.68
xrseg1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=2.74
xrseg2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xrseg3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=2.86
xrseg4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2.92
xrseg5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2.99
xrseg6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=3.05
xrseg7 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=3.12
xrseg8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrseg9 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=3.25
xrseg10 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=3.32
xrseg11 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=3.39
xrseg12 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=3.46
xrseg13 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=3.53
xrseg14 tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=3.61
* top piece, so that trim 15 stops at 0.90 of ref
xrtop tap15 ref vss sky130_fd_pr__res_high_po w=1.41 l=34.1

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
xtg0_15 tap15 pick0_7 sel0 selb0 vpa vss thick_tg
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
xtg3_0 pick2_0 tap selb3 sel3 vpa vss thick_tg
xtg3_1 pick2_1 tap sel3 selb3 vpa vss thick_tg
.ends vg2_reference

.subckt vg2_buffer tap sense out bias_n vpa vss

* tail and sink, four and eight times the multiplier's diode
xmtail tail bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsink out bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair, vg2 on the diode's side
xmsense mirror sense tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtap gate tap tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load
xmdiode mirror mirror vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy gate mirror vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 300 kohm across the mirror holds the first stage's gain near 15 and its pole at the pass gate above the loop's crossing
* it carries no current at balance, so it adds no offset
xrgain gate mirror vss sky130_fd_pr__res_high_po w=0.35 l=300

* pass device, four times the mirror, so that at balance it carries the sink's current
* common source, since a follower from vpa would leave no headroom for 2.1 V of vg2 at 2.7 V
xmpass out gate vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends vg2_buffer

.subckt vg2_decoupling local vg2 vss

* 24 stacks in three rows of eight along the array's long side, each a 30 by 30 um MIM over a thick-oxide MOS capacitor
* the MOS capacitors are nine 28 um fingers 2 um long, because longer channels lose their capacitance at 900 MHz
* through their own resistance, which the kit's quasi-static model does not show
xcmim0 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos0 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim1 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos1 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim2 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos2 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim3 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos3 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim4 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos4 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim5 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos5 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim6 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos6 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim7 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos7 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim8 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos8 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim9 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos9 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim10 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos10 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim11 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos11 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim12 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos12 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim13 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos13 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim14 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos14 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim15 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos15 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim16 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos16 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim17 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos17 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim18 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos18 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim19 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos19 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim20 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos20 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim21 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos21 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim22 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos22 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290
xcmim23 local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmos23 vss local vss vss sky130_fd_pr__nfet_g5v0d10v5 w=252 l=2 ad=126 as=126 pd=290 ps=290

* met3 joint from the stacks to the array's vg2 plane, several times what its sheet resistance gives
* the kit has no metal resistor for ngspice, so a plain resistor stands for it
rroute local vg2 0.5
.ends vg2_decoupling

.subckt cascode_bias trim0 trim1 trim2 trim3 vg2 vpa vdd vss
xreference trim0 trim1 trim2 trim3 tap bias_n vpa vdd vss vg2_reference
xbuffer tap local local bias_n vpa vss vg2_buffer
xdecoupling local vg2 vss vg2_decoupling
.ends cascode_bias
