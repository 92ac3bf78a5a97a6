.subckt pin_receiver pin out vdd_core vss

* thick-oxide input, since the pin swings to vdd, up to 1.98 V
xmp_in inb pin vdd_core vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_in inb pin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold delay
* two inverters of 1.5 um long channels hold the code and rst_n back, 1.15 ns at fast_cold to 3.5 ns at slow_cold
* from the pin, against the clock receiver's 0.18 to 0.30 ns into the logic's 36 flops, so that an input that
* changes with the clk pin's edge reaches the flops after that edge; the delay tracks the clock receiver's devices
xmp_first first inb vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_first first inb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_second second first vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_second second first vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* thin-oxide output on the rail, for the logic's input
xmp_out out second vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_out out second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pin_receiver
