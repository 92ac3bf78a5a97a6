* two sites of a flat extracted array, written for the site cutter's tests
.subckt unit_array carrier therm0 therm1 drain vg2 vdd vss
X1 xsite0_nand carrier xsite0_mid vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=2.9 as=0.225 ps=1.45 w=1 l=0.15
X2 xsite0_mid therm0 vss vss sky130_fd_pr__nfet_01v8 ad=0.225 pd=1.45 as=0.45 ps=2.9 w=1 l=0.15
X3 drain xsite0_stack vss sky130_fd_pr__res_high_po_2p85 l=1
X4 xsite1_nand carrier xsite1_mid vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=2.9 as=0.225 ps=1.45 w=1 l=0.15
X5 vdd therm1 xsite1_nand vdd sky130_fd_pr__pfet_01v8 ad=0.18 pd=1.25 as=0.36 ps=2.5 w=0.8 l=0.15
X6 vss vg2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw1 carrier xsite0_nand 1.5e-16
Cw2 xsite0_stack xsite1_nand 2e-17
Cw3 carrier vss 1e-13
Cw4 carrier vg2 5e-14
Cw5 carrier xsite1_nand 3e-16
Cw6 drain vss 4e-13
.ends unit_array
