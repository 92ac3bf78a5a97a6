.subckt unit_dummy vg2 vss

* poly and metal only, since dead transistors here would slow every bench
* the ring carries most of the vg2 decoupling
xdecouple vss vg2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends unit_dummy
