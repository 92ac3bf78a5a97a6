gaydpa model: the match, the array with every cell off, and one site off, each driven at its drain
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml model --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice, the extracted array and the other cells to
* cells.spice and one site cut from the extracted array to unit_site.spice, all included below; then in benches/,
* SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b model_passives.sp

.include ../build/sim/hand/spec/model/typical/header.spice
.include ../build/sim/hand/spec/model/typical/cells.spice
.include ../build/sim/hand/spec/model/typical/unit_site.spice

* typical's vg2 at the middle trim code
.param vg2_bias=1.7169

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvg2 vg2 0 {vg2_bias}

* match and 50 ohm load
vmatch drain_match 0 dc {vpa} ac 1
xmatch drain_match vpa out 0 output_match
rload out 0 50

* array at code 0, carrier held low
varray drain_array 0 dc {vpa} ac 1
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 drain_array vg2 vdd 0 unit_array

* one cell off
vcell drain_cell 0 dc {vpa} ac 1
xcell 0 0 drain_cell vg2 vdd 0 unit_site

* the match's series loss at dc, 10 mA drawn through it
idc drain_dc 0 dc 10m
xmatch_dc drain_dc vpa out_dc 0 output_match
rload_dc out_dc 0 50

.control
set num_threads=1
op
let r_dc = (v(vpa) - v(drain_dc)) / 10m
echo "value r_dc $&r_dc 0"
ac lin 1 900e6 900e6
let z_re = real(v(drain_match) / (-i(vmatch)))
let z_im = imag(v(drain_match) / (-i(vmatch)))
echo "value z_drain $&z_re $&z_im"
let h_re = real(v(out))
let h_im = imag(v(out))
echo "value h_out $&h_re $&h_im"
let ya_re = real(-i(varray))
let ya_im = imag(-i(varray))
echo "value y_array $&ya_re $&ya_im"
let yc_re = real(-i(vcell))
let yc_im = imag(-i(vcell))
echo "value y_cell_off $&yc_re $&yc_im"
quit
.endc
.end
