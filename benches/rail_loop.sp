gaydpa rail regulator loop gain, with the carrier off and at full-code load

.include cells/gaydpa_core.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
rlow code_low 0 1k

* carrier off
vsrc src 0 dc 0
rsrc src rf_in 50

* loop opened between the rail and the regulator's sense input, whose dividers load the injection and not the rail
* the choke carries the bias and the capacitor carries the injection
xregulator vdd vpa rail sense 0 rail_regulator
lbreak rail sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1
xdecoupling rail 0 core_decoupling

* circuits on the rail at rest: the limiter's gain stages, the array at code 0 and the bit buffers
xlimiter rf_in carrier vdd rail 0 limiter
xarray carrier bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 bit16 bit17 bit18 bit19 bit20 bit21 bit22 bit23 bit24 bit25 bit26 bit27 bit28 bit29 bit30 vpa vg2 rail 0 unit_array
xbias code_low code_low code_low code_low vg2 vpa vdd 0 cascode_bias
xrbits rail bits_rail sky130_fd_pr__res_generic_po w=1 l=2
xcbits0 bits_rail 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits1 bits_rail 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits2 bits_rail 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits3 bits_rail 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits4 bits_rail 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbits5 bits_rail 0 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xdrive0 code_low code_low 0 0 bits_rail bits_rail bit0 sky130_fd_sc_hd__and2_2
xdrive1 code_low code_low 0 0 bits_rail bits_rail bit1 sky130_fd_sc_hd__and2_2
xdrive2 code_low code_low 0 0 bits_rail bits_rail bit2 sky130_fd_sc_hd__and2_2
xdrive3 code_low code_low 0 0 bits_rail bits_rail bit3 sky130_fd_sc_hd__and2_2
xdrive4 code_low code_low 0 0 bits_rail bits_rail bit4 sky130_fd_sc_hd__and2_2
xdrive5 code_low code_low 0 0 bits_rail bits_rail bit5 sky130_fd_sc_hd__and2_2
xdrive6 code_low code_low 0 0 bits_rail bits_rail bit6 sky130_fd_sc_hd__and2_2
xdrive7 code_low code_low 0 0 bits_rail bits_rail bit7 sky130_fd_sc_hd__and2_2
xdrive8 code_low code_low 0 0 bits_rail bits_rail bit8 sky130_fd_sc_hd__and2_2
xdrive9 code_low code_low 0 0 bits_rail bits_rail bit9 sky130_fd_sc_hd__and2_2
xdrive10 code_low code_low 0 0 bits_rail bits_rail bit10 sky130_fd_sc_hd__and2_2
xdrive11 code_low code_low 0 0 bits_rail bits_rail bit11 sky130_fd_sc_hd__and2_2
xdrive12 code_low code_low 0 0 bits_rail bits_rail bit12 sky130_fd_sc_hd__and2_2
xdrive13 code_low code_low 0 0 bits_rail bits_rail bit13 sky130_fd_sc_hd__and2_2
xdrive14 code_low code_low 0 0 bits_rail bits_rail bit14 sky130_fd_sc_hd__and2_2
xdrive15 code_low code_low 0 0 bits_rail bits_rail bit15 sky130_fd_sc_hd__and2_2
xdrive16 code_low code_low 0 0 bits_rail bits_rail bit16 sky130_fd_sc_hd__and2_2
xdrive17 code_low code_low 0 0 bits_rail bits_rail bit17 sky130_fd_sc_hd__and2_2
xdrive18 code_low code_low 0 0 bits_rail bits_rail bit18 sky130_fd_sc_hd__and2_2
xdrive19 code_low code_low 0 0 bits_rail bits_rail bit19 sky130_fd_sc_hd__and2_2
xdrive20 code_low code_low 0 0 bits_rail bits_rail bit20 sky130_fd_sc_hd__and2_2
xdrive21 code_low code_low 0 0 bits_rail bits_rail bit21 sky130_fd_sc_hd__and2_2
xdrive22 code_low code_low 0 0 bits_rail bits_rail bit22 sky130_fd_sc_hd__and2_2
xdrive23 code_low code_low 0 0 bits_rail bits_rail bit23 sky130_fd_sc_hd__and2_2
xdrive24 code_low code_low 0 0 bits_rail bits_rail bit24 sky130_fd_sc_hd__and2_2
xdrive25 code_low code_low 0 0 bits_rail bits_rail bit25 sky130_fd_sc_hd__and2_2
xdrive26 code_low code_low 0 0 bits_rail bits_rail bit26 sky130_fd_sc_hd__and2_2
xdrive27 code_low code_low 0 0 bits_rail bits_rail bit27 sky130_fd_sc_hd__and2_2
xdrive28 code_low code_low 0 0 bits_rail bits_rail bit28 sky130_fd_sc_hd__and2_2
xdrive29 code_low code_low 0 0 bits_rail bits_rail bit29 sky130_fd_sc_hd__and2_2
xdrive30 code_low code_low 0 0 bits_rail bits_rail bit30 sky130_fd_sc_hd__and2_2

* the switching load at full code, nearly a resistor: the rail's current at code 31 with the carrier, less its
* current at rest, was 2.91 mA at 1.836 V (fast_cold), 2.78 mA at 1.739 V (typical), 2.41 mA at 1.560 V (slow_cold) and
* 2.49 mA at 1.558 V (slow_hot), so the lowest resistance, typical's 625 ohm, stands for it, open for the first run
rfull rail 0 1e12

.control
set wr_singlescale
set wr_vecnames
* lightest load
ac dec 40 1 10g
let loop_re = real(-v(rail)/v(sense))
let loop_im = imag(-v(rail)/v(sense))
wrdata rail_light.txt loop_re loop_im

* heaviest load
alter rfull = 625
ac dec 40 1 10g
let loop_re = real(-v(rail)/v(sense))
let loop_im = imag(-v(rail)/v(sense))
wrdata rail_heavy.txt loop_re loop_im
.endc

.end
