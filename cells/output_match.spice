.subckt output_match drain vpa out vss

* shunt arm and choke, 13.8 nH tunes out the array and lifts 50 ohm to about 100 ohm
* the kit has no inductor, so an ideal L carries the 3.9 ohm of Q 20 at 900 MHz
lshunt vpa shunt_mid 13.8n
rshunt_loss shunt_mid drain 3.9

* series arm and dc block, 3.5 pF is 50 ohm at 900 MHz
xseries drain out sky130_fd_pr__cap_mim_m3_1 w=42 l=42
.ends output_match
