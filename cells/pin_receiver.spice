.subckt pin_receiver pin out vdd_core vss

* thick-oxide input, since the pin swings to vdd, up to 1.98 V
xmp_in inb pin vdd_core vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_in inb pin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold delay
* the code and rst_n are held back by about 7 kohm and 0.05 pF, 1.45 ns at fast_cold to 5.86 ns at slow_cold from
* the pin, against the clock receiver's 0.37 to 0.71 ns into the logic's 36 flops, so that an input that changes
* with the clk pin's edge reaches the flops after that edge; the bottom plate on vss
xr inb ramp vss sky130_fd_pr__res_high_po w=0.35 l=8
xc ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* schmitt trigger on the rail, for the logic's input
* thick-oxide devices, since the pin's edge couples past its rails into the input pair's output, and a slow ramp
* needs hysteresis so that rail noise cannot pulse rst_n; twice the input pair, since rst_n drives 36 flops
xmp_top upper ramp vdd_core vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_bottom out ramp upper vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_feedback upper out vss vdd_core sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_bottom lower ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_top out ramp lower vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_feedback lower out vdd_core vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pin_receiver
