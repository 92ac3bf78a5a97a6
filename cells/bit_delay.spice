* delay of an odd bit ahead of its buffer: the bit charges a MIM capacitor through a high-resistance poly resistor,
* and the bit buffer's input threshold turns the ramp back into an edge. With the kit buffer that follows, the bit
* arrives 1.4 ns (ff, -40 C, 1.98 V, res and cap low) to 3.3 ns (ss, -40 C, 1.62 V) after an even bit on its rise,
* more than one carrier period at every corner, so that a large code step turns the sites on over two carrier cycles.

.subckt bit_delay in out vss

* about 18 kOhm: 57 squares of the 0.35 um high-resistance poly, the narrowest, for the least area and capacitance
xr in out vss sky130_fd_pr__res_high_po w=0.35 l=20

* about 0.14 pF: with the resistor and the buffer's input, a time constant of about 2 ns at ff and cold; the top plate
* on the ramp, the bottom plate, which carries the larger parasitic, on vss
xc out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends bit_delay
