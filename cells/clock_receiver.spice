.subckt clock_receiver pin out vdd_core vss

* thick-oxide input, since the pin swings to vdd, up to 1.98 V; twice the code receiver's, for the larger output
xmp_in inb pin vdd_core vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_in inb pin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* thin-oxide output on the rail, four times the code receiver's, since it drives the clock of all 36 flops
* (about 70 fF); 0.18 ns from the pin at fast_cold and 0.30 ns at slow_cold
xmp_out out inb vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_out out inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clock_receiver
