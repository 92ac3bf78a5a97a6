.subckt unit_cell carrier bit drain vg2 vdd vss

* carrier and bit
* pull-ups at 0.8 um on purpose: their slow rise lengthens the gate pulse
* and gives back what the limiter's resting offset takes from the duty
xnand_n1 nand carrier nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n2 nand_mid bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p1 nand carrier vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xnand_p2 nand bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* nand_mid clamp, on while the bit is low, at the least width because its channel couples the bit
* into nand_mid. Without it a falling bit with the carrier low pulls nand_mid below vss, and
* xnand_n1 then holds more than its rating until the next carrier high
xnand_clamp nand_mid bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 17 fF in inversion, to take up the clamp's channel charge when the bit rises with nand_mid
* at the rail. Near vss it is depleted, so it hardly loads the NAND's own edges
xnand_hold vss nand_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch gate driver, about 3 above the nand and 4 below the switch
xdrive_n gate nand vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrive_p gate nand vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58

* stack
* switch near 80 ohm on, minimum length for the least gate charge
xswitch source gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode wide enough to put 16 dBm near the middle taps, where vg2 still moves power
xcascode stack vg2 source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ballast, about 260 ohm that follows neither mobility nor vpa
xballast stack drain vss sky130_fd_pr__res_high_po w=2.85 l=1

* local vg2 decoupling, 0.8 pF a site
* vss on the top plate (met4) shields vg2 from the drain strap above
xdecouple vss vg2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends unit_cell
