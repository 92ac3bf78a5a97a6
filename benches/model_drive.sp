* a limiter from 50 ohm on a core rail as in the core, with the h-tree wiring that the sites leave out,
* and the bits' high level from a kit and gate on the bits' own rail, since it sets the nand's pull-down
.subckt carrier_drive rf_source carrier bit_high vdd_core vdd vpa vss
rrf rf_source rf_in 50
xlimiter rf_in carrier vdd vdd_core vss limiter
xregulator vdd vpa vdd_core vdd_core vss rail_regulator
xdecoupling vdd_core vss core_decoupling
cwire carrier vss {carrier_wiring}
xrbits vdd_core vdd_bits sky130_fd_pr__res_generic_po w=1 l=2
* the core's six MIMs as one of the same area, since a bench needs no mismatch draw
xcbits vdd_bits vss sky130_fd_pr__cap_mim_m3_1 w=69.8 l=69.8
xdriver vdd_core vdd_core vss vss vdd_bits vdd_bits bit_high sky130_fd_sc_hd__and2_2
.ends carrier_drive
