.subckt clock_receiver pin out vdd_core vss

* two thick-oxide inverters, since the pin swings to vdd, up to 1.98 V, and its edge couples past the rails into
* the first inverter's output; the second drives the clock of all 36 flops (about 70 fF) in 0.37 ns at fast_cold
* and 0.71 ns at slow_cold from the pin (pin_timing bench)
xmp_in inb pin vdd_core vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_in inb pin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_out out inb vdd_core vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_out out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends clock_receiver
