PDK_ROOT ?= /opt/pdk
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

LOGIC_RTL := rtl/code_register.sv rtl/thermometer_decoder.sv rtl/gaydpa_logic.sv
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_PORTS := clk rst_n code0 code1 code2 code3 code4 $(foreach i,$(shell seq 0 30),therm$(i)) vdd vss

.PHONY: cosim synth logic-bench

cosim: build/cosim/gaydpa_logic.so

synth: build/logic/gaydpa_logic_gates.spice

logic-bench:
	SIGNOFF_DIR=$(abspath build/logic-bench) benches/logic/run.sh

# vlnggen names its output after a .v source, so .sv sources leave a bare .so
build/cosim/gaydpa_logic.so: $(LOGIC_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- --top-module gaydpa_logic $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

build/logic/gaydpa_logic.json: $(LOGIC_RTL) scripts/logic/synth.tcl
	mkdir -p build/logic
	LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_JSON=$@ LOGIC_RTL="$(LOGIC_RTL)" \
		yosys -q -l build/logic/synth.log -c scripts/logic/synth.tcl

build/logic/gaydpa_logic_gates.spice: build/logic/gaydpa_logic.json scripts/logic/netlist_to_spice.py
	python3 scripts/logic/netlist_to_spice.py $< --cells $(LOGIC_CELLS) --top gaydpa_logic \
		--subckt gaydpa_logic_gates \
		--rename 'in[6]=clk' --rename 'in[5]=rst_n' \
		--rename 'in[4]=code4' --rename 'in[3]=code3' --rename 'in[2]=code2' \
		--rename 'in[1]=code1' --rename 'in[0]=code0' \
		--ports "$(LOGIC_PORTS)" -o $@
