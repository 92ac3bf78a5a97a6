* unit cells with their drains held at dc levels, in groups of 32 as the array has, each group behind its
* own limiter and core rail; the groups and sites follow this part
* by hand: put a kit corner, .temp, .param vdd, vpa and carrier_wiring above, include the cells and unit_site,
* and add a group: vvg2_0 vg2_0 0 1.7, xdrive0 rf_source carrier0 bit_high0 vdd_core0 vdd 0 carrier_drive, and 32
* sites such as xcell0_0 carrier0 bit_high0 drain0_0 vg2_0 vdd_core0 0 unit_site with vdrain0_0 drain0_0 0 1.0

vvdd vdd 0 {vdd}

* 0 dBm carrier
vrf rf_source 0 sin(0 0.632 900e6)

* a limiter from 50 ohm on a core rail as in the core, with the h-tree wiring that the sites leave out,
* and the bits' high level from a kit buffer on the bits' own rail, since it sets the nand's pull-down
.subckt carrier_drive rf_source carrier bit_high vdd_core vdd vss
rrf rf_source rf_in 50
xlimiter rf_in carrier vdd vdd_core vss limiter
xrcore vdd vdd_core sky130_fd_pr__res_generic_po w=10 l=5.2
xccore vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=134 l=134
cwire carrier vss {carrier_wiring}
xrbits vdd_core vdd_bits sky130_fd_pr__res_generic_po w=1 l=2
xcbits vdd_bits vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbuffer vdd vss vss vdd_bits vdd_bits bit_high sky130_fd_sc_hd__buf_2
.ends carrier_drive
