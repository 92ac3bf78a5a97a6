.subckt unit_dummy vg2 vss

* the unit cell's devices with every terminal at vss, so that edge sites see the same neighbours
xnand_n1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p1 vss vss vss vss sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xnand_p2 vss vss vss vss sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xdrive_n vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrive_p vss vss vss vss sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xswitch vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xballast vss vss vss sky130_fd_pr__res_high_po w=2.85 l=1

* the ring carries most of the vg2 decoupling
xdecouple vss vg2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends unit_dummy
