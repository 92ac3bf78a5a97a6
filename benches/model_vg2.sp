gaydpa model: vg2 at each trim code from the cascode bias alone
* by hand at typical: in the root, signoff sim signoff/gaydpa.toml model --corner typical --out build/sim/hand
* writes the kit's typical corner, .temp, vdd and vpa to header.spice, the extracted array and the other cells to
* cells.spice and one site cut from the extracted array to unit_site.spice, all included below; then in benches/,
* SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b model_vg2.sp

.include ../build/sim/hand/spec/model/typical/header.spice
.include ../build/sim/hand/spec/model/typical/cells.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* trim pins through 1 kohm, their levels set by the control block
.param bit0=0 bit1=0 bit2=0 bit3=0
vtrim0 trim_source0 0 {vdd*bit0}
rtrim0 trim_source0 trim0 1k
vtrim1 trim_source1 0 {vdd*bit1}
rtrim1 trim_source1 trim1 1k
vtrim2 trim_source2 0 {vdd*bit2}
rtrim2 trim_source2 trim2 1k
vtrim3 trim_source3 0 {vdd*bit3}
rtrim3 trim_source3 trim3 1k

xbias trim0 trim1 trim2 trim3 vg2 vpa vdd 0 cascode_bias

.control
set num_threads=1
let code = 0
while code < 16
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  op
  echo "value vg2_$&code $&v(vg2) 0"
  let code = code + 1
end
quit
.endc
.end
