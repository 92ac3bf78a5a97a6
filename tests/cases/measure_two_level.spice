* two-level hierarchy for the stress flattener
.subckt pair carrier b0 b1 drain vg2 vdd vss
xa carrier b0buf drain vg2 vdd vss cell
XB carrier b1 drain vg2 vdd vss CELL
xbuf b0 vss vss vdd vdd b0buf sky130_fd_sc_hd__buf_1
.ends pair

.subckt cell carrier bit drain vg2 vdd vss
xnand carrier bit nb vdd vss nand2
xm1 mid nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
* cascode
xm2 drain vg2 mid vss sky130_fd_pr__nfet_g5v0d10v5 w = 8 l = 0.5 ; thick oxide
+ ad=2.32 as=2.32
+ pd=16.58 ps=16.58
.ends cell

.subckt nand2 a b y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 b gnd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nand2
