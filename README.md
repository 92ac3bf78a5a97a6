# gaydpa

gaydpa is a digitally modulated polar power amplifier macro for the transmitter of a sub-GHz radio on SKY130. A constant-envelope 900 MHz carrier carries the phase, and a 5-bit amplitude code clocked at 45 MHz selects how many of 31 equal unit cells switch that carrier onto a common drain. Each unit cell is an nfet_01v8 switch under an nfet_g5v0d10v5 cascode with a res_high_po ballast in its drain leg. The cascode gates (vg2) are driven by a buffer from a trimmed tap of a two-diode thick-oxide reference, fed by a beta multiplier from the drain supply, so full-code power is set to 16 dBm at 25 C and 3.3 V on every die by a 4-bit trim, and no longer by the board. The limiter's gain stages, the unit cells, the bit drivers and the logic run from a regulated thin-oxide rail (vdd_core), and the pins reach the logic through thick-oxide receivers. A thick-oxide pass device regulates vdd_core to 1.858 V. The regulator enters that mode as vdd rises past 1.860 to 1.870 V and leaves it as vdd falls below 1.813 to 1.823 V, and in the other mode the rail follows vdd 0.16 to 0.56% lower at code 0 (rail_mode bench at the four corners, commit 7fef832, extracted array). A carrier guard ends a pulse that a stopping carrier holds high, and holds the bits low while the carrier is missing, releasing the even and then the odd bits when it returns. The odd bits reach their cells 1.4 to 3.3 ns after the even ones, so that a large code step turns the cells on over two carrier cycles and the drain does not overshoot. The unit array is drawn by a klayout.db script, and every bench simulates it extracted from its layout.

The datasheet in `doc/` is the reference manual for integrating the macro and trimming it at the tester, and `make datasheet` redraws its plots from the benches' runs.

```
          vdd 1.62-1.98 V                                               vpa 2.7-3.6 V
            |                                                                |
            +--[rail_regulator: bandgap from vpa, 3200 um pass device]--> vdd_core
            |                                                                |
 rf_in --[50 ohm]--[limiter: input on vdd, gain stages, pulse cut]--carrier--> H-tree --> unit_array
  0 dBm, 900 MHz                         |                                  (4 x 8 sites,
                                   [carrier_guard]                           31 cells + spare)
                                         | enable_early, enable_late             |        13.8 nH shunt (Q 20)
 code[4:0], clk, rst_n --[receivers]-----[code_register]--[thermometer_decoder]   drain---[3.5 pF]--- 50 ohm
                                         --therm[30:0]--and2 (odd bits: RC delay first)--^   ^
 trim[3:0] --[level shifters]--[cascode_bias: beta multiplier, two-diode reference, 16-tap ladder,
                                tap select tree, vg2 buffer, 78 pF + 48 pF in the array]--vg2--+
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rf_in | input | analog | Phase-modulated carrier, 0 dBm from a 50 ohm source, 900 MHz, terminated on chip in 50 ohm |
| clk | input | vdd | Amplitude clock, 45 MHz |
| rst_n | input | vdd | Reset, active low. Asserted, it turns every cell off at once, without a clock edge |
| code[4:0] | input | vdd | Amplitude code. 0 turns every cell off, 31 turns 31 cells on. The cells follow a code at the rising clk edge after the one that samples it, the odd-numbered cells 1.4 to 3.3 ns later than the even ones (4.5 ns when turning off) |
| trim[3:0] | input | vdd | Cascode gate bias trim, static, 15 gives the highest bias |
| drain | output | vpa | Common drain of the array, to the output match |
| vpa | supply | 2.7 to 3.6 V | Drain supply, through the match's shunt inductor, and the bias, the rail's reference and the level shifters |
| vdd | supply | 1.62 to 1.98 V | The rail regulator's pass device, the limiter's input stage, the pin receivers and the level shifters' input inverters |
| vss | ground | | |

clk, rst_n, code and trim swing to vdd at the pins. vdd_core is internal and has no pin.

The output match (13.8 nH shunt inductor from vpa to drain with Q 20, 3.5 pF series capacitor to the 50 ohm load) lies outside the drawn core. Output power is always the power of the 900 MHz component in the 50 ohm load, taken over whole carrier cycles, in the benches, in the efficiency and at the tester, because the switched drain carries strong harmonics that a broadband meter would add.

## Operating requirements

- The match is a high-pass, so it passes the drain's harmonics. At the 50 ohm load H2 is -17.3 to -18.8 dBc and H3 -13.1 to -14.2 dBc over the corners (fullcode in the CI run, extracted array), so the board must place a low-pass filter between the match and the antenna. At 16 dBm H3 is near +2 to +3 dBm, and the filter's rejection at 2.7 GHz must cover the gap from there to the radio's spurious limit.
- The vss return and the drain each need a low inductance to the board. Four bond wires of 0.5 nH on vss and two on the drain (0.125 nH and 0.25 nH) cost no power at slow_hot (recorded run bond_wires_slow_hot), but they raise vg2's peak to peak against the board's ground from 42 mV (slow_hot in the CI run) to 100 mV, so vss must not have more than about 0.125 nH. That run was made before the vg2 buffer and the regulated rail, and was not repeated.
- Power sequence: bring vpa up before vdd, with vpa rising over 1 us or more (in scratch runs a 50 ns ramp took the rail regulator's mode-comparator pull-up over its gate rating), and take vdd and vpa down together. vdd present without vpa, or removed while vpa stays, takes thin-oxide devices over their rating (datasheet, Start-up).
- Trim: with code 31 held at 25 C, 1.8 V and 3.3 V, measure the carrier power at trim codes 4 and 11, and set the code that `python3 -m gaydpa.trim 4 P4 11 P11` prints (a straight line in dBm over the code, nearest to 16 dBm, clamped to 0 to 15).

The carrier may stop and return at any code, and the cells need no code 0 ahead of a gap. The guard holds every switch within its rating through a gap (stress bench, row stress_carrier_gap, and the gap bench from rest, row stress_gap_early). A gap 1 us after the carrier starts is not yet within rating at fast_cold (row stress_gap_late, 1.0016): a bit that rises with a carrier edge lifts its NAND's output about 100 mV above vdd_core, and after a gap the odd bits meet such an edge (datasheet, Carrier stop).

## Layout

The unit array is drawn by `scripts/layout/unit_array.py` (klayout.db) as 4 by 8 sites in a ring of 28 dummy cells, every cell in the same orientation on a pitch of 26 by 24 um, 260 by 144 um in all. Site k sits at column k mod 8 and row k div 8, and the spare site 31, its bit on vss, at the top right. The carrier reaches every NAND input through an H-tree of 0.3 um wire with the same path length to every site. vg2 is one met3 plane holding the bottom plates of the 60 MIMs (one a cell, dummies included), vss is one met4 plane holding their top plates, and the drain runs on met5 above it, a 4 um stripe over each column into a trunk and a tab to the pin. The dummies keep the cell's poly, metal, taps and MIM but draw no diffusion and no resistor marker, so they hold no transistor.

![unit array](doc/unit_array.png)

| Figure | Value | Source |
|---|---|---|
| Wiring capacitance of the carrier (before the 32 NAND inputs) | 255 fF | extracted, `signoff extract signoff/unit_array.toml` |
| Wiring capacitance of the drain | 598 fF | extracted |
| Wiring capacitance of vg2 | 4705 fF | extracted |
| Common resistance from the pin, drain, vss and vg2 | 0.140, 0.012 and 0.094 ohm | computed by the script from the kit's high-corner sheet resistances |
| Cell current for the current-path asserts | 1.21 mA mean and 2.56 mA peak a cell (37.5 mA and 79.3 mA for the 31 cells at ff, -40 C, vdd 1.98 V, vpa 3.6 V, trim 15) | stress deck of 30 ns without the gap, extracted array |
| Cuts on a cell's current path | switch drain bar to the met2 riser 8 via1 (0.52 of the rating), each cascode source row 4 via1 (0.52 at the middle row), drain stack 48 via1, 35 via2, 21 via3 and 2 via4 (0.24), vss stack 56 via1, 42 via2 and 42 via3 | counted and asserted by the script against the kit's average rating at 90 C |
| Narrowest metal on that path | cascode and switch rows 0.29 um of met1 at 0.74 of the rating, met2 riser 1.45 um at 0.30 | asserted by the script, average against the average rating and peak against the rms rating |
| met5 drain | tab 8 um at 0.46 of the rating, trunk 10 um at 0.19, stripe 4 um at 0.12, at the 79.3 mA peak | asserted by the script, the kit's met5 rating at 90 C |
| vdd drop to the farthest site | 3.5 mV mean and 25.3 mV at the switching edge (2 um rails fed from both spines and a met3 strap, 33.2 mV from the left alone, 132.9 mV for the first 0.5 um rail) | computed by the script at typical, code 31, trim 8 (2.02 mA mean and 14.5 mA peak for 31 sites) |
| DRC (the kit's KLayout deck and Magic), LVS | no error, 412 devices and 36 ports match | clean-clone CI run of commit 1e6190d, drc and lvs |
| Enclosure of every diffusion and tap by nsdm or psdm, at least 0.125 um (the kit's rules nsd.5a, nsd.5b, psd.5a and psd.5b, which signoff's DRC does not report) | no miss | checked by the script, which writes no GDS on a miss |

The extraction is capacitance only, so the straps' resistance above stays out of every simulation. `make layout` writes `build/layout/unit_array.gds`, and `make png` renders the picture.

## Results

Every figure below comes from the clean-clone run of `.ci/run` of commit b0e35e8 (`signoff run signoff/gaydpa.toml` and `signoff run signoff/unit_array.toml`); the clean-clone run of b18291d, with the gap rows in `signoff/gaydpa_gaps.toml`, gave every figure to the last digit. Both ran with the unit array extracted from its layout, the kit's and gates ahead of the bits extracted from the kit's layout (from the kit's library netlist in `signoff/unit_array.toml`, which lists the array alone), and the limiter, the bias, the rail regulator, the carrier guard, the level shifters, the pin receivers, the odd bits' RC delay and the match as schematics, unless the row says otherwise. The model's rows come from the model, with its parameters from the block benches of the same corner, which simulate a site cut from the extracted array. The worst corner is named. Rows not met stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Worst corner | Bench | Source |
|---|---|---|---|---|---|
| Whole macro at typical, least full-code symbol power | at least 13 dBm | 16.10 dBm | typical | function | extracted array |
| Whole macro, least full-code symbol power | at least 13 dBm | 13.97 dBm | slow_hot | function | extracted array |
| Full-code power at the corner's trim code | at least 13 dBm | 13.98 dBm (16.11, 14.92 and 16.97 dBm at typical, slow_cold and fast_cold) | slow_hot | fullcode | extracted array |
| Full-code power, ff at 85 C, 1.62 V and 2.7 V (project row) | at least 13 dBm | 14.13 dBm | | fullcode | extracted array |
| Full-code drain efficiency | at least 30% | 37.6% | slow_hot | fullcode | extracted array |
| Current from the 1.8 V supply at full code | at most 6 mA | 5.83 mA | typical | fullcode | extracted array |
| Smallest step over mean step, 32-code staircase | at least 0.25 | 0.424 | slow_cold | codes | extracted array |
| Phase spread over codes 4 to 31 | at most 25 deg | 4.84 deg | fast_cold | codes | extracted array |
| Power after trim, each process at 25 C and 3.3 V | 15.5 to 16.5 dBm | 16.00 to 16.10 dBm | | trim | extracted array |
| Power after trim, 20 mismatch samples | 15.5 to 16.5 dBm | 15.96 to 16.14 dBm | | trim | extracted array |
| Power at trim 8 before trim, printed | 15.5 to 16.5 dBm | 16.08 to 16.43 dBm (stretch) | | trim | extracted array |
| Power at trim 8 before trim, 20 samples, printed | 15.5 to 16.5 dBm | 16.07 to 16.39 dBm | | trim | extracted array |
| Peak terminal voltage over rating, every device, 3.6 V, trim 15 | at most 1.0 | 0.982 (the limiter's input pfet, 1.916 V) | fast_cold | stress | extracted array |
| Thick-oxide peak over rating, 3.6 V, trim 15 (project row) | at most 1.0 | 0.946 | fast_cold | stress | extracted array |
| Switch drain over 1.95 V, 3.6 V, trim 15 (project row) | at most 1.0 | 0.939 | slow_hot | stress | extracted array |
| Thick-oxide peak over rating, 20 ns carrier gap at code 31, stop and return (project row) | at most 1.0 | 0.957 | fast_cold | stress | extracted array |
| Every device's peak over rating, the same gap (project row) | at most 1.0 | 0.992 | fast_cold | stress | extracted array |
| Thick-oxide peak over rating, code steps 0 to 31 and back from rest, trims 0, pick and 15 (project row) | at most 1.0 | 0.978 | fast_cold | stress_steps | extracted array |
| Switch drain over 1.95 V, code steps 0 to 31 and back from rest, trims 0, pick and 15 (project row) | at most 1.0 | 0.967 | slow_hot | stress_steps | extracted array |
| Every device's peak over rating, 20 ns carrier gap at code 31 starting 100 ns after the carrier starts from the operating point (project row) | at most 1.0 | 0.9978 (site 29's gate driver at the return) | fast_cold | stress_gap_early | extracted array and gates |
| Rise of vdd_core in that gap over its mean before it (project row) | at most 25 mV | 15.6 mV, from 1.8422 V to 1.8578 V | fast_cold | stress_gap_early | extracted array and gates |
| Every device's peak over rating, the same gap 1 us after the carrier starts (project row) | at most 1.0 | 1.0016 (unmet: site 19's gate driver at the return) | fast_cold | stress_gap_late | extracted array and gates |
| Rise of vdd_core in that gap (project row) | at most 25 mV | 15.0 mV, from 1.8542 V to 1.8692 V | fast_cold | stress_gap_late | extracted array and gates |
| Change of the rail's mean over the ten carrier cycles before the late gap (project row) | at most 2 mV | 0.0010 mV | fast_cold | stress_gap_late | extracted array and gates |
| Limiter loop phase margin | at least 45 deg | 68.3 deg | slow_cold | loop | extracted array |
| Rail regulator phase margin, lightest and heaviest load | at least 45 deg | 58.0 deg (58.2 deg at fast_cold) | slow_cold | rail_loop | schematic |
| vg2 buffer phase margin (project row) | at least 45 deg | 70.2 deg | fast_cold | vg2_loop | extracted array |
| vg2 peak to peak at the array over the last 20 carrier cycles (project row) | at most 40 mV | 34.3 mV | fast_cold | fullcode | extracted array |
| Start-up, rail and vg2 within 1% and limiter toggling | at most 10 us | 0.73 us | slow_cold | startup | extracted array |
| Model agreement over codes 8 to 31 | at most 0.3 dB | 0.276 dB (0.058, 0.092 and 0.091 dB at typical, slow_hot and fast_cold) | slow_cold | codes | model against extracted array |
| Model EVM, 16-QAM after predistortion (stretch) | at most 4% | 0.70% (0.62 to 0.70% over the corners) | slow_cold | codes | model |
| Model's full-code power rises at every trim step (project row) | at least 0 dB a step | 0.035 dB, the smallest step | slow_cold | model | model |
| Drain efficiency 6 dB below full code (stretch) | at least 25% | 20.2% (unmet) | slow_hot | codes | extracted array |
| Logic bench mismatches | 0 | 0 | | logic | RTL |
| Unknown outputs after reset, clk held still | 0 | 0 | | logic | RTL |
| Codes and rst_n releases taken at the wrong edge, the pins changing 0 and 0.4 of the period after the clk pin's edge (project row) | 0 | 0 at slow_cold and fast_cold | | pin_timing | pin receivers and synthesised logic on transistors |
| Pin receivers' peak over rating, every pin switching with 200 ps edges (project row) | at most 1.0 | 0.37 | fast_cold | pin_timing | schematic |
| Setup slack, slow and fast with 5% derate | at least 0 ns | 8.01 ns | slow | flow | routed logic |
| Hold slack, slow and fast with 5% derate | at least 0 ns | 0.359 ns | fast | flow | routed logic |
| Detailed-router violations | 0 | 0 | | flow | routed logic |
| Unit array DRC (the kit's KLayout deck and Magic), LVS | no error, a match | no error, 412 devices and 36 ports match (clean-clone CI run of 1e6190d) | | drc, lvs | layout |

The picks are trim 6 at typical, 8 at ss and 3 at ff. The fullcode bench also prints, over the four corners:

| Figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Trim code | 6 | 8 | 8 | 3 |
| Duty at the switch gates | 54.3% | 55.3% | 55.5% | 51.8% |
| dc drop in the shunt inductor | 0.118 V | 0.104 V | 0.094 V | 0.122 V |
| H2 at the load | -17.4 dBc | -17.3 dBc | -18.8 dBc | -18.3 dBc |
| H3 at the load | -14.0 dBc | -13.1 dBc | -14.2 dBc | -13.6 dBc |
| vg2 peak to peak over the last 20 carrier cycles | 29.3 mV | 24.4 mV | 23.8 mV | 34.3 mV |
| Current from vdd (idd18 at typical, the core's at the others) | 5.83 mA | 4.86 mA | 4.97 mA | 5.23 mA |

The duty is up to 2.5 points above the 53% of the plan at the slow corners, where the rail follows vdd in its low mode (0.31 to 0.53% below it at code 0 in the rail_mode runs). The carrier guard costs no power at slow_hot: a scratch copy of the CI run's fullcode deck at slow_hot and trim 8 with the limiter from before the guard gives 13.980 dBm and 37.7% against 13.982 dBm and 37.6%, and at slow_cold 14.967 against 14.918 dBm. Of the 5.83 mA at typical, about 2.1 mA are the rail's two bleeders.

## Commands

Two commands cover the project. Both build what they need from source first (the unit array and core netlists, the unit array's layout, the Verilator view of the logic for d_cosim, and the synthesised gate-level logic).

| Purpose | Command |
|---|---|
| Main job: the whole macro at typical (the typical pick, then eight phase and amplitude symbols through the logic) | `make typical` |
| Tests: pytest, then `signoff run` whole on every configuration in `signoff/` | `make check` |

`make sweeps` runs the recorded sweeps that are too long for CI (vdd at 25 C, vg2 settling over four time constants, the slow and fast picks moved by one code, bond wires, 100 trim samples, full-code power at every trim code, the model's long 16-QAM run, carrier gaps of 2 ns, 20 ns and 1 us, the trim probes against 1 us runs, the whole macro with codes changing just after the clk edge, and the crossings of the specification's ranges). `python3 scripts/sweeps.py NAME ...` runs some of them. CI runs `.ci/run`, which installs what it uses and runs `make check`.

## Benches

Each bench of the whole macro keeps its circuit and analysis in a plain ngspice deck in `benches/`. `macro.sp` holds what the decks share (the trim pins through 1 kohm, the core, the output match and the 50 ohm load), `running.sp` starts the carrier guard and the limiter as after a running carrier for every deck but those of the code steps and the gaps from rest, and each bench's deck adds the supplies, the 0 dBm carrier from 50 ohm, the code inputs and the analysis.

| Deck | Bench | Circuit and analysis |
|---|---|---|
| `trim.sp` | trim, and `make trim-picks` | Code 31 held through 1 kohm at 25 C, 1.8 V and 3.3 V, 20 ns |
| `fullcode.sp` | fullcode | Code 31 held through 1 kohm at the corner, 40 ns |
| `fullcode_logic.sp` | fullcode | The synthesised logic at code 31, clock, reset and code from 50 ohm, loaded by the core's bit buffers, four clock periods |
| `pin_timing.sp` | pin_timing | The synthesised logic on transistors behind the pin receivers, on the regulated rail and loaded by the core's bit drivers, with rst_n released and codes changing 0 and 0.4 of a period after the clk pin's edge through 100 ohm with 200 ps edges |
| `function.sp` | function | Eight symbols of phase and amplitude through the logic in d_cosim, then rst_n asserted |
| `codes.sp` | codes | Codes 0 to 31 through the logic in d_cosim, one clock period each |
| `stress.sp` | stress, stress_gap_early, stress_gap_late | Code 31 at trim 15 with the carrier stopped for 20 ns, 20 ns after it starts (stress), or without `running.sp`'s initial condition, the macro from its operating point, 100 ns (stress_gap_early) or 1 us (stress_gap_late) after it starts, 10 ps steps |
| `stress_steps.sp` | stress_steps | The macro from rest, then code steps from 0 to 31 and back through 1 kohm with the carrier running from 12 ns, 10 ps steps |
| `loop.sp`, `startup.sp` | loop, startup | The limiter's loop gain, and start-up from the supply ramp (decks that signoff runs itself) |
| `rail_loop.sp`, `vg2_loop.sp` | rail_loop, vg2_loop | The loop gains of the rail regulator and of the vg2 buffer, each opened at its sense input at its lightest and heaviest load (decks that signoff runs itself) |
| `rail_mode.sp` | rail_mode | The rail regulator's mode change at code 0 with the carrier off: vdd swept from 1.62 to 1.98 V and back at 18 mV/us, then held for 8 us at each change that the sweep found |
| `rail_steps.sp` | none, by hand | Code steps from 0 to 31 and back with the carrier running, the rail 10 ns after each step |
| `model_vg2.sp`, `model_passives.sp`, `model_limiter.sp`, `model_cell.sp` | codes, model | The model's block benches (see Model) |

The benches of the whole macro run at the trim code that the tester picks for the corner's process, which `benches/trim_picks.txt` records, one line a process. `make trim-picks` writes it (`scripts/trim_picks.py`) from `signoff sim` runs of the trim bench at the trim row's corners, typical, slow_hot and fast_cold, one for each of tt, ss and ff. The trim bench searches at each of them in every signoff run, two probes and a line as the tester, and fails where its pick differs from the record, so a change that moves a pick fails CI until the record is written again. A mismatch sample searches for its own pick.

The Python command of a bench (`fullcode.py` and the others, around `macro.py`) writes each run from its deck. It includes signoff's header and netlist (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`) in place of the by-hand ones, sets the trim code (`.param trim`), the code sequence, the carrier's phase or gap, and the stop time and saved vectors (the `set` variables of the control block), runs ngspice in the bench's run folder and measures. A deck that lacks a line which its bench sets fails the bench. The run decks stay in the run folder. As committed, each deck holds one run of its bench at typical, at trim 8 (the typical pick) where the bench picks the code, and `tests/test_decks.py` compares it with what the bench writes. A deck runs by hand from `benches/` once `signoff sim signoff/gaydpa.toml fullcode --corner typical --out build/sim/hand` has written the typical header and the extracted netlist to `build/sim/hand/spec/fullcode/typical/`, where every deck looks for them:

```
cd benches && SPICE_USERINIT_DIR=../build/sim/hand/spice ngspice -b codes.sp
```

The move of the benches into decks changed no figure. `signoff sim` runs of every bench at typical before and after gave the same figures and byte-identical waveform files, and the transistor rows of the clean-clone CI runs after it (9b94198, e10c916 and a3cd162) equal those recorded from the run before it (8c4bfc1).

## Model

`model/gaydpa_model.sv` is a real-number SystemVerilog model of the macro. It takes clk, rst_n, code[4:0], trim[3:0] and the carrier's phase, holds the code through the logic's two flops, and gives the amplitude (peak volts at the 50 ohm load) and the phase of the 900 MHz component. For each count of cells on and each trim code it integrates the drain node over 14 carrier cycles from rest and takes the fundamental over 10 more (24 and 80 cycles gave the same staircase): the shunt inductor with its series loss from vpa, the series capacitor into the 50 ohm load, the drain's capacitance and conductance, and n times one cell's current, which a table gives against the carrier's phase and the drain voltage. The parameters are written to `model.par` in the run folder by block benches at the corner of the run (`benches/model_blocks.py`):

| Parameter | Block bench (deck in `benches/`) |
|---|---|
| vg2 at each trim code | The cascode bias alone, one operating point a code (`model_vg2.sp`) |
| Shunt inductance, its series loss and the series capacitance | The output match with its 50 ohm load, ac at 900 MHz, and its dc drop at 10 mA (`model_passives.sp`) |
| Drain capacitance and conductance | The extracted array with every cell off, ac at 900 MHz about vpa (`model_passives.sp`) |
| A cell's current over one carrier cycle at 12 drain levels from 0 to 7.5 V | One site cut from the extracted array, repeated 32 times behind each of four limiters, its drain held at each level: at the pick's vg2 with 12 and with 31 sites switching (the rail's load), and at full code at the vg2 of trims 0 and 15 (`model_cell.sp` with `model_drive.sp` and the sites of `model_sites.sp`, which `scripts/netlists.py` writes). Each limiter starts from its input bias settled with the carrier on, loaded by 32 sites with their bits low (`model_limiter.sp`) |

The block benches hold vg2 and each site's drain with voltage sources, so that a block is characterised at known conditions, and vg2 at the bias block's own operating point; in the benches of the whole macro no ideal source stands between the blocks. The model never sees the staircase that it is compared with. Away from the pick its trim is a linear interpolation in vg2 between the tables at trims 0, the pick and 15, which no transistor run checks yet (`signoff/pending`): at tt, 25 C, 1.8 V and 3.3 V the model bench of the clean-clone CI run of a3cd162 gives 14.96, 16.16 and 16.58 dBm at trims 0, 8 and 15 (model), and the recorded run trim_curve 14.73, 16.14 and 16.62 dBm (extracted array), whose 20 ns probes start the limiter unsettled. The codes bench compares the model's amplitude with the transistors' over codes 8 to 31 (`model_error_db`) and passes a 16-QAM signal through it (`evm_pct`). The model bench gives the model's full-code power at every trim code (project row `model_trim_monotonic`), the short bench of the planted trim fault. `make model-records` runs the long 16-QAM run (recorded runs below).

The 16-QAM signal runs at 4.09 Msym/s (11 clock samples a symbol) with root-raised-cosine filters of roll-off 0.22 over 32 symbols, about 5 MHz wide, and its peak envelope is set to code 31. The predistortion takes the code whose model amplitude lies nearest the wanted one and subtracts the model's phase at that code from the carrier's phase, and the carrier's phase is delayed by two clock periods to meet its code at the drain. EVM is read after a matched filter at the symbol centres with the best complex gain, from the model's amplitude and phase in each clock period, and the adjacent channel from the spectrum of the envelope held over each clock period, each channel measured over the symbol rate at 5 MHz spacing. Since the tables come from the model itself, the EVM measures the 5-bit amplitude and the memoryless path after predistortion, and the model's own error is the agreement row's.

## Sign-off

The project needs the `signoff` command, which judges every row of `signoff/gaydpa.limits.toml` (the locked specification) and the project's own rows in `signoff/gaydpa.toml`, the carrier gaps of a transmission from rest in `signoff/gaydpa_gaps.toml`, and the drawn unit array (DRC, LVS, extraction and its locked row) in `signoff/unit_array.toml`. The two configurations of the macro include the same cells and simulator options (`signoff/parts/gaydpa_cells.toml`). The gap rows have a configuration of their own because signoff starts a configuration's benches in the order in which its rows name them, the locked rows first, so that in `signoff/gaydpa.toml` the late gap's 1035 ns run, the longest of one core after the staircase, started after about fifty other runs and ended some 40 minutes after them. `make check` runs every configuration at once and prints each one's output when it ends. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is listed in `signoff/pending`, each with its reason, and that list is printed by CI.

Each planted fault is a patch in `tests/faults/` (written by `scripts/fault_patches.sh`) that signoff applies to a copy of the project, and each must turn a passing item into a failing one:

| Fault | Slip | Caught by |
|---|---|---|
| swapped_stack (`signoff/unit_array.toml`) | The switch and the cascode exchanged in the unit cell's schematic | LVS of the drawn array |
| drain_plane | The drain strap drawn as one met5 plane over the array, 1.3 pF more on the drain | Row drain_efficiency (fullcode) |
| trim_bits_swapped | Trim bits 1 and 2 wired to each other's level shifter, so vg2 falls at some trim steps | Project row model_trim_monotonic (the model bench) |
| decoder_off_by_one | The thermometer decoder compares with >= in place of > | Row logic_bench |

## Tools

ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts and the sky130A PDK come with the machine image and are not served by a package registry, so `.ci/run` checks that they are present. `.ci/run` installs make, patch and python3-venv with apt, and numpy and pytest into a virtual environment in `build/venv`, which it puts first on PATH. `make datasheet` installs numpy and matplotlib into its own environment in `build/plotenv`, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. `unit_array.spice` and `gaydpa_core.spice` are generated by `scripts/netlists.py` |
| `rtl/` | Code register, thermometer decoder and the logic's top |
| `benches/` | Sign-off benches: the ngspice decks of the whole macro with the Python commands that run and measure them, the loop and start-up decks, the logic bench |
| `model/` | The real-number SystemVerilog model and its testbench |
| `gaydpa/` | Measurements, the production trim routine, the model's parameter file and agreement figure, the site cut from the extracted array, and 16-QAM EVM |
| `flow/` | The logic through the stock OpenROAD flow at slow and fast corners |
| `signoff/` | Configuration, the locked limits and the list of open items |
| `scripts/layout/` | The klayout.db script that draws the unit array (`make layout`, into `build/layout/`) and the one that renders it (`make png`) |
| `doc/` | Datasheet with its plots (made by `scripts/datasheet_plots.py`), design review, design notes and a picture of the drawn unit array |
| `tests/` | pytest, cases written here and the planted faults (`tests/faults/`, written by `scripts/fault_patches.sh`) |

## CPU time

`.ci/run` on a clean clone with an empty HOME took 31 min 19 s of wall time on this 8-core machine for commit a723822, installs and builds included, and 194 CPU minutes (11480 s user and 177 s system), against the 30 minutes that CI aims at and the budget of about 200 CPU minutes. Of that, the spec check of `signoff/gaydpa.toml` took 1352 s and its three faults 390 s, and `signoff/unit_array.toml` about 2 minutes, and the codes bench's staircase took 16 to 19 minutes of one core a corner.

The clean-clone run of commit 1a99f4a, with the pin receivers, the rail's mode hysteresis, the carrier guard's rail load and the benches pin_timing, rail_mode and stress_settled, passed both configurations in 90 min 31 s of wall time on the same 8-core machine and took 592 CPU minutes (35244 s user and 309 s system). That is three times the budget of about 200 CPU minutes, so on a 2-core machine the run would take about five hours, past the 120 minutes that CI allows. The spec check of `signoff/gaydpa.toml` took 4191 s and its three faults 930 s, and `signoff/unit_array.toml` about 5 minutes. Over the spec check's jobs, each one core, the codes bench took 195 minutes (39 to 62 a corner), trim 108 with its 20 samples, function 60, stress_steps 42, model 33, fullcode 20, stress 14 and stress_settled 11. The codes staircase took 16 to 19 minutes of one core a corner in the run of a723822. Scratch runs of its deck (design notes, The codes bench outran its time-out) put about 10% of the rise on the pin receivers and none on the hysteresis, and the same decks of the earlier circuit ran more slowly on this machine than when the earlier figures were taken. Every simulation uses KLU, which is about a quarter faster than the default solver on the whole macro with the same waveforms. The extracted array splits every transistor into its fingers, where LVS counts 389 devices after merging.

The clean-clone run of commit bf2ca22, with the gap benches from rest in place of stress_settled, passed both configurations in 59 min 23 s of wall time on the same 8-core machine and took 273 CPU minutes (16164 s user and 230 s system), still over the budget of about 200, so a 2-core machine would need about 2 h 20 min to 2 h 40 min against CI's 120 minutes, with the run below. The spec check of `signoff/gaydpa.toml` took 2882 s and its three faults 484 s. Over the spec check's jobs the codes bench took 83 minutes (17 to 25 a corner), trim 45, function 29, stress_gap_late 24.5, stress_steps 13, model 12, fullcode 8, stress 6 and stress_gap_early 3. The same benches ran more than twice as fast as in the run of 1a99f4a, so the machine's speed, not the circuit, made most of the difference between the two runs. stress_gap_late started 24 minutes into the spec check, whatever its place in the configuration, and ended 19 minutes after every other job. A second clean-clone run, of commit d2ffad1, which changes only documents and comments after bf2ca22, gave the same figures in 59 min 8 s of wall time and 314 CPU minutes (18591 s user and 243 s system), so the CPU time of one run moves by about 15% from run to run on this machine.

The clean-clone run of commit b0e35e8, the first with the kit's and gates extracted from the kit's layout, ended with SIGNOFF OPEN for `signoff/gaydpa.toml` (stress_gap_late unmet and on the pending list) and SIGNOFF PASS for `signoff/unit_array.toml` in 130 min 40 s of wall time on the same 8-core machine, and took 652 CPU minutes (38808 s user and 313 s system), past CI's 120 minutes. The codes staircase took more than 33 minutes of one core a corner, against 17 to 25 in the run of bf2ca22, and stress_gap_late about 45 minutes, against 24.5. The run is over its budget, and the item stands in `signoff/pending` (ci_cpu_time).

The clean-clone run of commit b18291d, with the gap rows in `signoff/gaydpa_gaps.toml`, the picks recorded in `benches/trim_picks.txt` and the every-code trim sweep left to the recorded run trim_curve, ended with SIGNOFF PASS for `signoff/gaydpa.toml` (spec 34 of 34 items in 3996 s, faults 3 of 3 in 744 s), SIGNOFF OPEN for `signoff/gaydpa_gaps.toml` (stress_gap_late unmet and on the pending list, spec in 3790 s) and SIGNOFF PASS for `signoff/unit_array.toml`, in 80 min 7 s of wall time on the same 8-core machine and 543 CPU minutes (32383 s user and 202 s system). Every figure of the three configurations equals that of the run of b0e35e8. The configurations ran at once, about nine simulations on eight cores. The late gap took 63 minutes beside the macro's runs from the start, and the codes bench 42 to 61 minutes a corner. The wall times of the runs, one core each beside the others, add up to 593 minutes: codes 200, trim 91, function 75, stress_gap_late 63, startup 40, stress_steps 34, model 30, fullcode 18 and stress 13. That is still almost three times the budget of about 200 CPU minutes, so a 2-core machine would need about four and a half hours, and the item stays in `signoff/pending` (ci_cpu_time).

The clean-clone run of commit 1e6190d, which draws each cell's p-tap row 0.135 um inside the cell and leaves the extracted array's netlist the same file as before, ended with SIGNOFF PASS for `signoff/gaydpa.toml` (spec 34 of 34 items in 3516 s, faults 3 of 3 in 680 s), SIGNOFF OPEN for `signoff/gaydpa_gaps.toml` (stress_gap_late unmet at 1.00155 and on the pending list, spec in 3340 s) and SIGNOFF PASS for `signoff/unit_array.toml`, in 70 min 49 s of wall time on the same 8-core machine and 470 CPU minutes (27977 s user and 236 s system). The figures compared with those above (function, fullcode's power and drain efficiency, the backoff efficiency and stress_gap_late) read the same to the last digit. The jobs' wall times, read from their run folders, add up to 508 minutes: codes 174 (37 to 54 a corner), trim 87, function 61, stress_gap_late 56, startup 31, stress_steps 28, model 21, fullcode 14 and stress 12. With the same simulations, the run took 73 CPU minutes fewer than that of b18291d, which is the machine's speed from run to run. It is still more than twice the budget of about 200 CPU minutes, so a 2-core machine would need about four hours, and the item stays in `signoff/pending` (ci_cpu_time).

## Recorded runs

Runs too long for CI are made by `make sweeps` (`scripts/sweeps.py`, which leaves each run's figures in `build/sweeps/NAME.summary`). The runs of the first table were made on 2026-12-23 (`python3 scripts/sweeps.py NAME`, extracted array) at commit 5349437, before the pin receivers and the rail's mode comparator were changed, unless the row names its commit.

| Run | Bench and condition | Result |
|---|---|---|
| carrier_gap_2ns, carrier_gap_20ns, carrier_gap_1us | stress at fast_cold with the carrier stopped for 2 ns, 20 ns and 1 us at code 31, trim 15 and 3.6 V, stop and return rated | Met: thick-oxide 0.956, 0.948 and 0.948, every device 0.984, 0.989 and 0.982. 48 s, 73 s and 648 s wall |
| trim_probe_settling | trim_settling at typical: the trim probes at codes 4 and 11 run 20 ns, as the trim bench, and 1 us | Met: 15.827 against 15.849 dBm at trim 4 (-0.023 dB) and 16.534 against 16.548 dBm at trim 11 (-0.014 dB), both pairs pick 6. 534 s wall at four jobs |
| function_codes_after_edge | function at slow_cold with each code changing 0.5 ns after the clk edge before the one that samples it, through the pin receivers (commit ac33495) | Met: least full-code symbol power 14.86 dBm, phase error 1.63 deg, every symbol at its own edge. 1240 s wall |

The runs below were made earlier and are not yet repeated on the current circuit. They were made on 2026-12-22 with the unit array extracted from its layout, unless the row says otherwise, before the regulated rail, the carrier guard and the vg2 buffer. The bond-wire run, the crossings and the runs of the last table were also made before the odd bits were delayed and the ladder was moved to end at 0.90 of ref, with the picks of then (7 at ss, 3 at ff). Failures are recorded as they came.

| Run | Bench and condition | Result |
|---|---|---|
| slow_pick_minus_one | fullcode at slow_cold and slow_hot at trim 9, one below the ss pick of 10 | Met: 13.82 dBm at slow_hot and 14.78 dBm at slow_cold, efficiency 39.0% and 43.6% |
| bond_wires_slow_hot | fullcode at slow_hot with four 0.5 nH bond wires on vss and two on the drain | 13.95 dBm at trim 7, efficiency 39.8%. vg2 against the board's ground moves 100 mV peak to peak, against about 41 mV without the wires |
| trim_curve | trim_curve at typical, slow_cold and fast_cold (tt, ss and ff), each at 25 C, 1.8 V and 3.3 V, code 31, trim 0 to 15 (commit 3c496ed) | 12.4 min wall at one job. Trim 0 to 15 spans 14.72 to 16.62 dBm at tt, 14.11 to 16.49 dBm at ss and 15.33 to 16.65 dBm at ff. The probes at 4 and 11 pick 8, 10 and 5, which give 16.136, 16.115 and 16.032 dBm, as in the CI run's trim bench |
| model_records | The model at typical and the pick (trim 8), its parameters from the corner's block benches: 2000 16-QAM symbols (seed 11) with and without predistortion, the spectrum of the envelope held over each clock period, and the adjacent channel at 5 MHz, both channels measured over the symbol rate (`make model-records`, commit e10c916) | 162 s wall at one job. EVM 0.82% with predistortion and 2.73% without; adjacent channel -42.2 dB with and -36.2 dB without; mean output 11.95 dBm with the peak at code 31. The spectrum is plotted in the datasheet (`doc/model_spectrum.png`) |
| trim_mismatch_100 | trim at typical over 100 mismatch samples on the extracted array, with the odd bits behind kit delay buffers (the RC delay replaced them afterwards) | Met, 41 min wall at 8 jobs: picks 5 to 9 (sigma 0.81 codes), untrimmed 15.97 to 16.32 dBm (sigma 0.068 dB), trimmed 15.998 to 16.143 dBm (sigma 0.034 dB) |
| cross_ss_cold_high_supply | ss, -40 C, vdd 1.98 V, vpa 3.6 V, res and cap high: fullcode, startup, loop, stress | 17.53 dBm, efficiency 41.3%, duty 55.5% (above the 53% of the plan), start-up 7.60 us, phase margin 87.2 deg. The stress bench reads 1.0165 for the thin-oxide devices at 1.98 V (the conflict of the locked stress row) and 1.0165 in the carrier gap (the open carrier-gap row); thick-oxide 0.845 and switch 0.720 at code 31 |
| cross_ff_hot_low_supply | ff, 85 C, vdd 1.62 V, vpa 2.7 V, res and cap low: fullcode, startup, loop | 14.06 dBm at trim 3, efficiency 42.4%, start-up 5.15 us, phase margin 93.1 deg |
| cross_ss_passives_low | ss, 85 C, vdd 1.62 V, vpa 2.7 V, res and cap low: fullcode, startup, loop | 13.87 dBm at trim 3, efficiency 41.1%, start-up 5.28 us, phase margin 79.6 deg |
| cross_ff_passives_high | ff, -40 C, vdd 1.98 V, vpa 3.6 V, res and cap high: fullcode, startup, loop | 17.60 dBm, efficiency 43.2%, start-up 6.53 us, phase margin 95.3 deg |

Every block works at every crossing, and no row is missed there but the two that are open at the corners. The duty at ss, -40 C and 1.98 V is the one figure outside the plan's budget, with no row missed.

Before the array was drawn, the cascode bias was changed on the schematic with wire estimates that followed the array about to be drawn (`signoff sim signoff/gaydpa.toml fullcode`, commit c5059f7): 13.95 dBm at slow_hot at the ss pick, 13.85 dBm one code below, and 13.89 dBm at ff, 85 C, 1.62 V and 2.7 V. The earlier records of the schematic (vdd_sweep, vg2_settling, vg2_settling_slow_cold, fast_pick_plus_one) were made on 2026-12-21 before the bias, the core rail and the layout changed, and were not run again:

| Run | Bench and condition | Result (schematic with the first wire estimates, first bias, before the core rail) |
|---|---|---|
| vdd_sweep | fullcode at typical, 25 C, vpa 3.3 V, vdd 1.62, 1.8 and 1.98 V, trim 7 | pout 16.03, 16.26 and 16.39 dBm: 0.36 dB over the vdd range |
| vg2_settling | fullcode at typical to 4 us against the 40 ns of CI | Within 0.1 dB: 16.31 dBm at 4 us against 16.26 dBm at 40 ns |
| vg2_settling_slow_cold | fullcode at slow_cold to 6 us against the 40 ns of CI | Within 0.1 dB: 14.68 dBm at 6 us against 14.73 dBm at 40 ns |
| fast_pick_plus_one | codes at fast_cold at trim 6, one above the ff pick of 5 | Met: smallest step over mean step 0.299, phase spread 0.88 deg |
