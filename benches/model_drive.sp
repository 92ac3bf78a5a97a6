* a limiter from 50 ohm on a core rail as in the core, with the h-tree wiring that the sites leave out,
* and the bits' high level from a kit buffer on the bits' own rail, since it sets the nand's pull-down
.subckt carrier_drive rf_source carrier bit_high vdd_core vdd vss
rrf rf_source rf_in 50
xlimiter rf_in carrier vdd vdd_core vss limiter
xrcore vdd vdd_core sky130_fd_pr__res_generic_po w=10 l=5.2
* the core's twenty 30 by 30 um MIMs as one of the same area, since a bench needs no mismatch draw
xccore vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=134 l=134
cwire carrier vss {carrier_wiring}
xrbits vdd_core vdd_bits sky130_fd_pr__res_generic_po w=1 l=2
xcbits vdd_bits vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbuffer vdd vss vss vdd_bits vdd_bits bit_high sky130_fd_sc_hd__buf_2
.ends carrier_drive
