gaydpa datasheet
================

gaydpa is a digitally modulated polar power amplifier macro for the transmitter of a sub-GHz radio on SKY130. A constant-envelope 900 MHz carrier at rf_in carries the phase, and a 5-bit amplitude code clocked at 45 MHz selects how many of 31 equal unit cells switch that carrier onto a common drain. The drain drives a 50 ohm load through an output match that lies outside the drawn core. Full-code output power is at least 13 dBm at every corner, and a 4-bit trim of the cascode bias sets it to 16 dBm at 25 C and 3.3 V on every die.

Each unit cell gates the carrier with its bit in a NAND and drives an nfet_01v8 switch under an nfet_g5v0d10v5 cascode, with a res_high_po ballast in the drain leg. The cascode gates (vg2) are driven by a buffer from one tap of a 16-tap ladder on a two-diode thick-oxide reference, which a beta multiplier feeds from vpa. The limiter's gain stages, the unit cells, the bit drivers and the logic run from a regulated thin-oxide rail (vdd_core), so that no thin-oxide device sees more than its rating at vdd 1.98 V. The rail is regulated to 1.858 V once vdd rises past 1.860 to 1.870 V and until it falls below 1.813 to 1.823 V (about 46 mV of hysteresis), and otherwise follows vdd 0.16 to 0.56% lower at code 0 (rail_mode bench at the four corners, extracted array). The pins reach the logic through thick-oxide receivers. A carrier guard ends a pulse that a stopping carrier holds high, holds the bits low while the carrier is missing, and releases the even and then the odd bits when it returns. The odd bits pass an RC delay ahead of their drivers, so a large code step turns the cells on over two carrier cycles and the drain does not overshoot.

Block diagram
-------------

::

            vdd 1.62 to 1.98 V                                              vpa 2.7 to 3.6 V
              |                                                                  |
              +--[rail_regulator: bandgap from vpa, 3200 um pass device]--> vdd_core
              |                                                                  |
   rf_in --[50 ohm]--[limiter: input on vdd, gain stages, pulse cut]--carrier--> H-tree --> unit_array
    0 dBm, 900 MHz                        |                                   (4 x 8 sites,
                                    [carrier_guard]                            31 cells + spare)
                                          | enable_early, enable_late              |     13.8 nH shunt (Q 20)
   code[4:0], clk, rst_n --[receivers]-----[code_register]--[thermometer_decoder]  drain--[3.5 pF]-- 50 ohm
                                          --therm[30:0]--and2 (odd bits: RC delay first)--^  ^
   trim[3:0] --[level shifters]--[cascode_bias: beta multiplier, two-diode reference,        |
                                  16-tap ladder, tap select tree, vg2 buffer]-----------vg2--+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Domain
     - Function
   * - rf_in
     - input
     - analog
     - Phase-modulated carrier, 0 dBm at 900 MHz from a 50 ohm source. It is terminated on chip in 50 ohm and ac-coupled into the limiter.
   * - clk
     - input
     - vdd
     - Amplitude clock, 45 MHz.
   * - rst_n
     - input
     - vdd
     - Reset, active low. Asserted, it clears the code register and the decoder at once, without a clock edge, and every cell turns off. Its release must be synchronous to clk (see Timing).
   * - code[4:0]
     - input
     - vdd
     - Amplitude code. Code k turns k cells on, so 0 turns every cell off and 31 turns all 31 cells on.
   * - trim[3:0]
     - input
     - vdd
     - Cascode bias trim, static. Code 15 gives the highest vg2 and the highest power.
   * - drain
     - output
     - vpa
     - Common drain of the array, to the output match.
   * - vpa
     - supply
     - 2.7 to 3.6 V
     - Drain supply, through the match's shunt inductor, and the supply of the bias reference and the trim level shifters.
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - The rail regulator's pass device, the limiter's input stage, the pin receivers and the level shifters' input inverters. The logic, the bit drivers, the limiter's gain stages and the cells run from the internal rail vdd_core, which has no pin.
   * - vss
     - ground
     -
     - Common ground of the core, the array and the bias.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - vpa
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 25
     - 85
     - C
   * - Carrier at rf_in, from 50 ohm
     -
     - 0
     -
     - dBm
   * - Carrier frequency
     -
     - 900
     -
     - MHz
   * - clk frequency
     -
     - 45
     -
     - MHz
   * - Load, behind the output match
     -
     - 50
     -
     - ohm

Every bench drives rf_in with exactly 0 dBm at 900 MHz, and no other carrier level or frequency was simulated.

The output match is a 13.8 nH shunt inductor from vpa to drain with a Q of 20 (3.9 ohm in series) and a 3.5 pF series capacitor from drain to the 50 ohm load. Every figure of this datasheet includes it.

The benches judge the macro at four corners, which combine the process with the ends of the supply and temperature ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - vdd
     - vpa
     - Resistors and capacitors
   * - typical
     - tt
     - 25 C
     - 1.8 V
     - 3.3 V
     - typical
   * - slow_cold
     - ss
     - -40 C
     - 1.62 V
     - 2.7 V
     - high
   * - slow_hot
     - ss
     - 85 C
     - 1.62 V
     - 2.7 V
     - high
   * - fast_cold
     - ff
     - -40 C
     - 1.98 V
     - 3.6 V
     - low

Output power
------------

Output power is the power of the 900 MHz component of the voltage across the 50 ohm load, taken over a whole number of carrier cycles. Every bench, the drain efficiency and the trim at the tester use this definition. The switched drain carries strong harmonics, and the match passes them, so a broadband power meter would read high by their power. H2 and H3 alone add 0.24 dB at typical, computed from their levels under Harmonics and board filtering, and the higher harmonics were not measured. The benches take a single-frequency DFT over the last 10 carrier cycles of a window (20 in the fullcode bench). Drain efficiency is that power over the mean power drawn from vpa over the same cycles, which includes the bias reference.

Electrical characteristics
--------------------------

The figures come from the runs below. In every run the unit array is simulated extracted from its layout (capacitance only), and the rest of the core (the limiter, the bias with its vg2 buffer, the level shifters, the rail regulator, the carrier guard, the pin receivers, the odd bits' RC delay and, except in the runs CI5 and gaps, the kit's and gates) and the match from their schematics. In CI5 and gaps the and gates are extracted from the kit's layout. The model's rows come from the real-number model (Behavioural model), with its parameters from the block benches of the same corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - CI
     - Clean-clone run of ``.ci/run`` (``signoff run`` of ``signoff/gaydpa.toml`` and ``signoff/unit_array.toml``)
     - a723822
   * - CI2
     - Clean-clone run of ``.ci/run``, every bench but the codes bench at fast_cold run to its end (README, CPU time)
     - 12a2e07
   * - CI3
     - Clean-clone run of ``.ci/run``, both configurations passed; rows citing CI read the same in it within their last digit unless they cite CI3
     - 1a99f4a
   * - CI4
     - Clean-clone run of ``.ci/run``, both configurations passed; rows citing CI or CI3 read the same in it within their last digit unless they cite CI4
     - bf2ca22
   * - CI5
     - Clean-clone run of ``.ci/run`` with the kit's and gates extracted from the kit's layout; the spec check of gaydpa ended open, with stress_gap_late unmet and on the pending list
     - b0e35e8
   * - CI6
     - Clean-clone run of ``.ci/run`` with the carrier gaps in ``signoff/gaydpa_gaps.toml``; every figure reads as in CI5, gaydpa and unit_array passed, and gaydpa_gaps ended open with stress_gap_late unmet and on the pending list
     - b18291d
   * - CI7
     - Clean-clone run of ``.ci/run`` with each cell's p-tap row 0.135 um inside the cell; the extracted array's netlist is the same file as the one extracted from the drawing of CI6's commit, and the figures compared (function, fullcode, the efficiencies and stress_gap_late) read as in CI6
     - 1e6190d
   * - rail_mode
     - ``signoff sim signoff/gaydpa.toml rail_mode`` at the four corners (CI runs it at typical and fast_cold)
     - 7fef832
   * - steps
     - ``signoff sim signoff/gaydpa.toml stress_steps`` at the four corners
     - 15ae864
   * - gap
     - ``signoff sim signoff/gaydpa.toml`` of stress at fast_cold, with the carrier guard's rail load
     - 0351cd5
   * - gaps
     - ``signoff sim signoff/gaydpa.toml`` of stress_gap_early and stress_gap_late at fast_cold, with the rail load armed as the carrier starts and the and gates extracted from the kit's layout
     - 4dfdffb
   * - trim_curve
     - Recorded run ``python3 scripts/sweeps.py trim_curve`` (the trim_curve bench at typical, slow_cold and fast_cold, each at 25 C, 1.8 V and 3.3 V), before the regulated rail, the carrier guard and the vg2 buffer
     - 3c496ed

Typ is the typical corner. Min and Max are the least and greatest figures over the four corners, with the corner in parentheses, unless the condition says otherwise. An empty cell has no figure in these runs.

.. list-table::
   :header-rows: 1
   :widths: 22 22 10 7 10 5 10 14

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run, source
   * - Full-code output power
     - code 31 held, the corner's trim pick
     - 13.98 (slow_hot)
     - 16.11
     - 16.97 (fast_cold)
     - dBm
     - at least 13
     - CI, fullcode, extracted array
   * - Full-code output power, ff at 85 C, vdd 1.62 V, vpa 2.7 V
     - code 31 held, the ff pick
     - 14.13
     -
     -
     - dBm
     - at least 13
     - CI, fullcode, extracted array
   * - Least full-code symbol power, whole macro
     - eight phase and amplitude symbols through the logic, phase-modulated carrier
     - 13.97 (slow_hot)
     - 16.10
     -
     - dBm
     - at least 13
     - CI, function, extracted array
   * - Output power at code 31
     - staircase, each code held one clock period
     - 13.99 (slow_hot)
     - 16.12
     - 17.01 (fast_cold)
     - dBm
     -
     - CI, codes, extracted array
   * - Output power at code 1
     - staircase
     - -13.51 (slow_hot)
     - -11.37
     - -10.17 (fast_cold)
     - dBm
     -
     - CI4, codes, extracted array
   * - Output power at code 0
     - staircase
     - -46.69 (slow_cold)
     - -44.78
     - -44.07 (fast_cold)
     - dBm
     -
     - CI4, codes, extracted array
   * - Full-code drain efficiency
     - code 31 held, the corner's trim pick
     - 37.6 (slow_hot)
     -
     -
     - %
     - at least 30
     - CI, fullcode, extracted array
   * - Drain efficiency at code 31
     - staircase
     - 37.9 (slow_hot)
     - 40.4
     - 43.5 (fast_cold)
     - %
     -
     - CI3, codes, extracted array
   * - Drain efficiency 6 dB below full code (stretch)
     - staircase, the code nearest 6 dB below code 31 (11 to 13)
     - 20.2 (slow_hot)
     - 21.4
     - 22.5 (slow_cold)
     - %
     - at least 25, unmet
     - CI3, codes, extracted array
   * - Current from vdd at full code
     - the rail regulator with its bleeders, limiter, drivers, bias and logic
     -
     - 5.83
     -
     - mA
     - at most 6
     - CI, fullcode, extracted array
   * - Smallest step over mean step
     - 32-code staircase
     - 0.424 (slow_cold)
     - 0.528
     - 0.549 (slow_hot)
     -
     - at least 0.25
     - CI3, codes, extracted array
   * - Phase spread over codes 4 to 31
     - staircase
     - 2.17 (slow_hot)
     - 3.28
     - 4.84 (fast_cold)
     - deg
     - at most 25
     - CI5, codes, extracted array and gates
   * - Model agreement over codes 8 to 31
     - largest difference between the model's amplitude and the transistors'
     - 0.058 (typical)
     - 0.058
     - 0.276 (slow_cold)
     - dB
     - at most 0.3
     - CI, codes, model against extracted array
   * - Model EVM, 16-QAM after predistortion (stretch)
     - 5 MHz 16-QAM, memoryless amplitude and phase lookup-table predistortion
     - 0.62 (typical)
     - 0.62
     - 0.70 (slow_cold)
     - %
     - at most 4
     - CI, codes, model
   * - Smallest rise of the model's full-code power from one trim code to the next
     - the corner's own conditions, trims 0 to 15
     - 0.035 (slow_cold)
     - 0.052
     - 0.057 (slow_hot)
     - dB
     - at least 0 (project row)
     - CI, model, model
   * - Trim code picked
     - 25 C, 1.8 V, 3.3 V, each process
     - 3 (ff)
     - 6
     - 8 (ss)
     -
     - 0 to 15
     - CI, trim, extracted array
   * - Full-code power after trim
     - 25 C, 1.8 V, 3.3 V, each process
     - 16.00 (ff)
     - 16.10
     - 16.10 (tt)
     - dBm
     - 15.5 to 16.5
     - CI, trim, extracted array
   * - Full-code power after trim, 20 mismatch samples
     - 25 C, 1.8 V, 3.3 V, typical process
     - 15.96
     -
     - 16.14
     - dBm
     - 15.5 to 16.5
     - CI4, trim, extracted array
   * - Full-code power at trim 8, untrimmed (stretch)
     - 25 C, 1.8 V, 3.3 V, each process
     - 16.08 (ss)
     - 16.30
     - 16.43 (ff)
     - dBm
     - 15.5 to 16.5, printed
     - CI, trim, extracted array
   * - Full-code power at trim 8, untrimmed, 20 mismatch samples (stretch)
     - 25 C, 1.8 V, 3.3 V, typical process
     - 16.07
     -
     - 16.39
     - dBm
     - 15.5 to 16.5, printed
     - CI3, trim, extracted array
   * - Duty at the switch gates
     - code 31 held
     - 51.8 (fast_cold)
     - 54.3
     - 55.5 (slow_hot)
     - %
     -
     - CI, fullcode, extracted array
   * - dc drop in the shunt inductor
     - code 31 held
     - 0.094 (slow_hot)
     - 0.118
     - 0.122 (fast_cold)
     - V
     -
     - CI, fullcode, extracted array
   * - vg2 peak to peak over the last 20 carrier cycles
     - code 31 held
     - 23.8 (slow_hot)
     - 29.3
     - 34.3 (fast_cold)
     - mV
     -
     - CI, fullcode, extracted array
   * - Phase margin of the limiter's self-bias loop
     -
     - 68.3 (slow_cold)
     -
     -
     - deg
     - at least 45
     - CI, loop, extracted array
   * - Start-up, vdd_core and vg2 within 1% at code 0 and the limiter toggling
     - from the end of the supply ramp
     -
     -
     - 0.73 (slow_cold)
     - us
     - at most 10
     - CI3, startup, extracted array
   * - vdd at which vdd_core's high mode is taken
     - vdd rising at 18 mV/us, code 0, no carrier
     - 1.860 (fast_cold)
     - 1.870
     - 1.870 (typical)
     - V
     -
     - rail_mode, extracted array
   * - vdd at which vdd_core's high mode is left
     - vdd falling at 18 mV/us, code 0, no carrier
     - 1.813 (fast_cold)
     - 1.823
     - 1.823 (typical)
     - V
     -
     - rail_mode, extracted array
   * - Hysteresis of the rail's mode
     - the two changes above
     - 45.9 (slow_hot)
     - 46.5
     - 48.5 (slow_cold)
     - mV
     -
     - rail_mode, extracted array
   * - vdd_core below vdd in the low mode
     - code 0, vdd from just below the rising change to 1.62 V
     - 0.16 (slow_hot)
     - 0.27 to 0.45
     - 0.56 (fast_cold)
     - %
     -
     - rail_mode, extracted array
   * - Highest vdd_core, vdd swept from 1.62 to 1.98 V and back
     - code 0, no carrier
     - 1.858 (fast_cold)
     - 1.868
     - 1.872 (slow_hot)
     - V
     - at most 1.95 (project row)
     - rail_mode, extracted array

The figures below were made by ``scripts/datasheet_plots.py`` (``make datasheet``) from the codes bench of the CI run of e10c916 at the four corners, on the extracted array, before the regulated rail, the carrier guard and the vg2 buffer, and were not redrawn for the current circuit, whose figures are in the table above. The staircase holds each code for one clock period at the corner's own temperature and supplies and at the trim code that the corner's probes pick, and each point is taken over the last 10 carrier cycles of its code's window.

.. figure:: power_vs_code.png

   Output power against the amplitude code, codes 1 to 31 (codes bench of the CI run, commit e10c916, extracted array), and dashed the model's at each corner's pick.

.. figure:: phase_vs_code.png

   Output phase against the amplitude code, from code 31's phase at each corner (codes bench of the CI run, commit e10c916, extracted array). The phase-spread row counts codes 4 to 31, and codes 1 to 3 are shaded.

.. figure:: efficiency_vs_power.png

   Drain efficiency against output power over codes 1 to 31 (codes bench of the CI run, commit e10c916, extracted array).

Trim at the tester
------------------

The trim sets vg2, and with it the full-code power, to make up for the spread of the process. Power rises with the trim code by 0.18 to 0.29 dB a code at trim 0 and by 0.04 to 0.06 dB a code at trim 15 over the three processes, since the cells flatten at the top taps. The procedure, at 25 C, vdd 1.8 V and vpa 3.3 V with 0 dBm at 900 MHz into rf_in:

1. Hold code 31 (rst_n high, code[4:0] at 31 for at least two rising clk edges).
2. Set trim[3:0] to 4 and measure the output power, P4.
3. Set trim[3:0] to 11 and measure the output power, P11.
4. Run ``python3 -m gaydpa.trim 4 P4 11 P11``. It fits a straight line in dBm through the two probes, picks the code whose predicted power is nearest 16 dBm, clamps it to 0 to 15 and prints it as ``trim_code``. It refuses probes whose power does not rise with the code.
5. Hold that code on trim[3:0] in operation. The trim pins are static, and the macro does not store the code.

Output power is measured as defined above. vg2 is driven by a buffer, and at typical the 20 ns probes of the trim bench read within 0.023 dB of the same probes run to 1 us (recorded run trim_probe_settling, extracted array). The settling after a change of trim code was not simulated, because the benches start each trim code from its own operating point, so each reading should follow a change by 1 us or more.

The recorded trim_curve run gives the full-code power at every trim code for each process at the tester's conditions, and the two probes and the pick that the procedure above takes from it.

.. list-table::
   :header-rows: 1

   * - Process (corner)
     - Trim 0
     - Probe at 4
     - Probe at 11
     - Trim 15
     - Pick
     - Line at the pick
     - Power at the pick
   * - tt (typical)
     - 14.725
     - 15.603
     - 16.388
     - 16.617
     - 8
     - 16.052
     - 16.136
   * - ss (slow_cold)
     - 14.113
     - 15.169
     - 16.210
     - 16.492
     - 10
     - 16.061
     - 16.115
   * - ff (fast_cold)
     - 15.328
     - 15.926
     - 16.470
     - 16.647
     - 5
     - 16.003
     - 16.032

Powers are in dBm (trim_curve run, commit 3c496ed, extracted array), made before the regulated rail, the carrier guard and the vg2 buffer and not yet repeated. The picks of that time were 8, 10 and 5. The current circuit picks 6, 8 and 3 (trim bench of the CI run).

.. figure:: power_vs_trim.png

   Full-code power against the trim code for each process at 25 C, 1.8 V and 3.3 V, with the straight line through the probes at codes 4 and 11 (dashed) and the picked code (circle). The band is 15.5 to 16.5 dBm (trim_curve run, commit 3c496ed, extracted array).

The curve bends down as the code rises, so the line through the probes reads up to 0.08 dB low between them and too high outside them (15.155 dBm predicted against 14.725 dBm at trim 0 at tt). Every pick lies between the probes, where the error is small, both at the three processes and over the 100 mismatch samples of the recorded run trim_mismatch_100 (picks 5 to 9 at typical). At ss, trim 15 gives 16.49 dBm, 0.38 dB above the power at the pick. The run takes the ss process at the slow_cold corner, which at 25 C, 1.8 V and 3.3 V is the same as slow_hot, where the CI run's trim bench takes it.

Timing
------

The logic is two registers. The code register samples code[4:0] at a rising edge of clk, and the thermometer decoder registers the 31 bits at the next rising edge, so a code reaches the cells at the second rising edge that sees it, one clock period (22.2 ns) after the edge that sampled it. Every bit leaves a flop, so all bits change on the same edge. The even bits then pass a kit and gate (sky130_fd_sc_hd__and2_2) with the guard's early enable, and the odd bits an RC delay and an and gate with the late enable, which brings them to their cells 1.4 ns (fast_cold) to 3.3 ns (slow_cold) after the even bits when they turn on, and 2.0 to 4.5 ns after when they turn off. The logic bench checks the latency, and the function bench runs eight phase and amplitude symbols through it.

The pins reach the logic through receivers of thick-oxide devices on vdd_core. The clk receiver, two inverters, drives the clock of all 36 flops and adds 0.37 ns (fast_cold) to 0.71 ns (slow_cold). The code and rst_n receivers hold their input back by an RC delay ahead of a Schmitt trigger, 1.45 to 5.86 ns over the same corners, so an input that changes together with the clk pin's edge reaches the flops after that edge has taken the previous value. code[4:0] and the release of rst_n must arrive between 0 and 0.4 of the clock period (8.9 ns) after the rising edge at the clk pin, because the parent's registers and the macro hang from the same clock tree. The flow's constraints describe the logic at the macro's pins, with each corner's receiver delays as the clock's source latency and inside the inputs' delays. The bits are given 0.4 of the period to reach the cells.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure
     - Limit
     - Run, source
   * - Latency from the sampling edge to the thermometer outputs
     - one clock period, 0 mismatches
     - 0 mismatches
     - CI, logic bench, RTL
   * - Codes and rst_n releases taken at the wrong edge, the pins changing 0 and 0.4 of the period after the clk pin's edge
     - 0 at slow_cold and fast_cold
     - 0
     - CI2, pin_timing, pin receivers and synthesised logic on transistors
   * - Delay from the clk pin to the flops' clock
     - 0.37 ns (fast_cold) to 0.71 ns (slow_cold)
     -
     - CI2, pin_timing, schematic
   * - Delay from a code or rst_n pin to the logic's input
     - 1.45 ns (fast_cold) to 5.86 ns (slow_cold)
     -
     - CI2, pin_timing, schematic
   * - Setup slack, slow and fast with 5% derate
     - 8.01 ns (slow)
     - at least 0 ns
     - CI2, flow, routed logic
   * - Hold slack, slow and fast with 5% derate
     - 0.359 ns (fast)
     - at least 0 ns
     - CI2, flow, routed logic
   * - Outputs unknown after reset with clk held still
     - 0
     - 0
     - CI, Icarus reset test, RTL

Reset
~~~~~

Asserting rst_n clears both registers asynchronously, with or without a clock, after its receiver's RC delay (Timing), and every cell turns off after its bit's and gate, and on the odd bits the RC delay. The release of rst_n must be synchronous to clk (a synchronizer in the parent), since it is timed like code. After release the code register holds 0, and the first code reaches the cells as above.

Start-up
~~~~~~~~

From the end of the supply ramp, vdd_core settles, vg2 comes within 1% of its final value and the limiter toggles rail to rail within the start-up time of the electrical characteristics (at most 10 us). The start-up bench runs at code 0 and no start at another code was simulated, so code 0 or rst_n low should be held for 10 us after the supplies are up.

With vdd and vpa ramped together in 1 us at fast_cold, the rail's bandgap overshoots while vpa rises, and vdd_core follows vdd to 1.979 V, above 1.95 V for about 215 ns, before it settles at 1.855 V, 1.5% over the thin-oxide rating (startup bench, extracted array). This case is open (design notes, The regulated rail).

The supplies must be sequenced. Bring vpa up before vdd, with vpa rising over 1 us or more, and take vdd and vpa down together. In scratch runs at typical and at fast_cold with vpa brought up first, a vpa ramp of 50 ns took the rail regulator's mode-comparator pull-up, the four pfet_g5v0d10v5 in series xmc_default0 to xmc_default3, over their 5.5 V gate rating: the inner nodes of that stack have no path but the weak devices themselves, and their channels' charge pulls those nodes below vss while vpa rises. A ramp of 1 us, the startup bench's, kept them within it. vdd present without vpa, and vdd removed while vpa stays, take thin-oxide devices over their rating. In scratch runs at fast_cold, trim 15 and code 0, vdd brought up before vpa, vdd and vpa ramped together within about 1 us or faster, and vpa taken down before vdd each left vdd present while the bias was missing, and vdd_core followed vdd to about 1.98 V. vdd taken down while vpa stayed took the limiter's late-edge latch (its nfet xmnclear, drain to source) over its rating as vdd fell through about 1.7 V. vpa brought up before vdd, both ramped together over 100 us, and both taken down together held. No bench of the project repeats these runs.

Carrier stop
------------

The carrier may stop and return at any code. Two circuits hold the cells within their ratings through a gap:

- In the limiter's second gain stage a pulse cut ends any carrier pulse that the input holds high for about 0.95 ns (ff, -40 C) to 1.9 ns (ss, -40 C), where a normal pulse lasts about 0.55 ns at ss, and a late-edge block stops the one late pulse that a creeping input gives as the carrier stops. Without a carrier the limiter rests low, which holds every switch off.
- A carrier-loss flag (``cells/carrier_guard.spice``) drops both enables of the bit drivers about 2 ns after the last carrier pulse, so every bit goes low while the carrier is missing. When the carrier returns, it releases the even bits about 1.5 ns after the first pulse and the odd bits 1.4 ns later (ff, -40 C), so the cells start over two carrier cycles, as on a code step.
- The flag also puts a load of about 3 mA (3.2 mA at ff, -40 C, 2.5 mA at tt) on vdd_core when the carrier goes missing, in place of the cells' current, and lets it fade over 200 to 300 ns, by when the rail regulator has taken back its pass current. The load is armed within a few ns of the carrier's start. The rail then rises by about 15 mV in a gap instead of 50 mV, and at rest the load draws nothing.

With the carrier stopped for 20 ns at code 31, trim 15 and vpa 3.6 V, 20 ns after it starts, the worst thick-oxide device reaches 0.957 of its rating and the worst device of any kind 0.992 (an array driver, 1.934 V from gate to source), stop and return included, at fast_cold (stress bench in CI5, extracted array and gates). That bench starts the guard and the limiter as after a running carrier. Two benches start the macro from its operating point with the carrier at t = 0, as a transmission starts, and stop the carrier for 20 ns at phase 0 with the same code, trim, supply and corner, every device rated from 23 ns before the stop to 15 ns after the return (run gaps, extracted array):

- 100 ns after the carrier starts (stress_gap_early), while vdd_core still rises toward its set point, vdd_core goes from 1.8422 V to at most 1.8578 V, a rise of 15.6 mV, and every device reaches 0.9978 of its rating (site 29's gate driver, 1.946 V from its NAND's output to the switch gate).
- 1 us after the carrier starts (stress_gap_late), once vdd_core is within 4 mV of its set point, vdd_core goes from 1.8542 V to at most 1.8692 V, a rise of 15.0 mV, and site 19's gate driver reaches 1.00155 of its rating, 1.953 V from gate to source 4.8 ns after the return. This gap is not within rating, and a later one, with the rail up to 4 mV higher, was not run.

The driver's gate is its NAND's output. When a bit rises within about 50 ps of a carrier rising edge, both of the NAND's pull-ups turn off together and lift its output about 100 mV above vdd_core; at other times a carrier edge lifts it about 40 mV. After a gap the enables rise at a fixed delay after the carrier returns, so at fast_cold an odd bit meets a carrier edge. The same can follow a code step, which no bench rates for thin oxide. Three repairs failed (design notes, A bit rising with a carrier edge lifts the NAND over its rating), and the case is open.

The recorded runs carrier_gap_2ns, carrier_gap_20ns and carrier_gap_1us at fast_cold, made before the rail load, read 0.956, 0.948 and 0.948 for the thick-oxide devices and 0.984, 0.989 and 0.982 for every device.

These benches stop the carrier near 0 degrees of its phase. A stop within 10 ps in its high half (45 to 180 degrees) at fast_cold, 3.6 V and trim 15 still rings the drain to about 9.1 V, and the worst thick-oxide device reads 1.27 to 1.31 of its rating (scratch runs, design notes, The carrier guard). An envelope that falls over 2 ns or more reads 0.986 or less. This case is open.

Harmonics and board filtering
-----------------------------

The output match (a shunt inductor and a series capacitor) is a high-pass, so it passes the drain's harmonics to the load. The board must place a low-pass filter between the match and the antenna.

.. list-table::
   :header-rows: 1

   * - Figure, at the 50 ohm load at full code
     - Min
     - Typ
     - Max
     - Unit
   * - H2 (1.8 GHz)
     - -18.8 (slow_hot)
     - -17.4
     - -17.3 (slow_cold)
     - dBc
   * - H3 (2.7 GHz)
     - -14.2 (slow_hot)
     - -14.0
     - -13.1 (slow_cold)
     - dBc

The figures come from the CI run (fullcode bench, extracted array). H3 is +2.1 dBm at typical (16.11 dBm, -14.0 dBc) and +3.3 dBm at fast_cold (16.97 dBm, -13.6 dBc), and H2 -1.3 dBm at typical. The filter's rejection at 2.7 GHz must cover the gap from there to the radio's spurious limit, and at 1.8 GHz the gap from H2. The higher harmonics and the crossings of the specification's ranges were not measured on the current circuit. Every output power figure of this datasheet is taken at the load without the filter, so the filter's loss at 900 MHz comes off them.

Return impedance
----------------

The vss return and the drain each need a low inductance to the board. The recorded run bond_wires_slow_hot placed four bond wires of 0.5 nH on vss (0.125 nH) and two on the drain (0.25 nH). It gave 13.95 dBm and 39.8% drain efficiency at slow_hot, so the wires cost no power, but vg2 then moved 100 mV peak to peak against the board's ground, against about 41 mV without the wires. vss must therefore not have more than about 0.125 nH to the board. More than 0.25 nH on the drain was not simulated. That run was made before the odd bits were delayed, the ladder was moved, the rail was regulated and vg2 was buffered, with the picks of that time, and was not repeated.

Inside the array, the common resistance from the pin to the cells is 0.140 ohm on the drain, 0.012 ohm on vss and 0.094 ohm on vg2, computed by the layout script from the PDK's high-corner sheet resistances. The extraction is capacitance only, so these resistances are not in any simulation.

Device ratings
--------------

The stress benches rate every device's peak terminal voltages against the PDK's ratings: 1.95 V between any two terminals of the project's own thin-oxide devices (nfet_01v8, pfet_01v8), and for the thick-oxide nfet_g5v0d10v5 and pfet_g5v0d10v5 5.5 V from the gate to the source or the drain and 10.5 V between drain, source and bulk. The kit's standard cells are rated by their supply (vdd_core, at most 1.95 V) and by 1.95 V between any two of their pins, because the stack nodes inside the kit's own cells run past their rails at every supply that the library allows. The benches also rate the devices inside the kit's cells, and the figures below include them. The stress rows run at vpa 3.6 V, trim 15 and the corner's own vdd.

.. list-table::
   :header-rows: 1

   * - Row, peak over rating
     - Worst figure
     - Limit
     - Run, source
   * - Every device, code 31 held
     - 0.982 at fast_cold
     - at most 1.0
     - CI, stress, extracted array
   * - Thick-oxide devices, code 31 held
     - 0.946 at fast_cold
     - at most 1.0
     - CI4, stress, extracted array
   * - Switch drain over 1.95 V, code 31 held
     - 0.939 at slow_hot
     - at most 1.0
     - CI, stress, extracted array
   * - Thick-oxide devices, code steps 0 to 31 and back with the carrier running, trims 0, the pick and 15
     - 0.978 at fast_cold
     - at most 1.0
     - CI5, stress_steps, extracted array and gates
   * - Switch drain over 1.95 V, the same code steps
     - 0.967 at slow_hot
     - at most 1.0
     - steps, stress_steps, extracted array
   * - Thick-oxide devices, 20 ns carrier gap at code 31, 20 ns after the carrier starts
     - 0.957 at fast_cold, stop and return (0.992 for every device)
     - at most 1.0
     - CI5, stress, extracted array and gates
   * - Every device, 20 ns carrier gap at code 31, 100 ns after the carrier starts from the operating point
     - 0.9978 at fast_cold, at the return
     - at most 1.0
     - gaps, stress_gap_early, extracted array and gates
   * - Every device, 20 ns carrier gap at code 31, 1 us after the carrier starts from the operating point
     - 1.00155 at fast_cold, at the return (unmet)
     - at most 1.0
     - gaps, stress_gap_late, extracted array and gates
   * - Every device of the pin receivers, every pin switching through 100 ohm with 200 ps edges
     - 0.37 at fast_cold
     - at most 1.0
     - CI2, pin_timing, schematic

The specification's vdd range reaches 1.98 V, above the 1.95 V rating of every thin-oxide device in the PDK, so no thin-oxide device spans vdd and vss. The regulator holds vdd_core at 1.858 V in its high mode and 0.16 to 0.56% below vdd in its low mode (Electrical characteristics), with a pfet_g5v0d10v5 pass device and, in the low mode only, a pfet_01v8 beside it whose gate is then at most 1.870 V below its source, the highest vdd at which the high mode is taken. The highest vdd_core over a sweep of vdd from 1.62 to 1.98 V and back is 1.858 to 1.872 V over the corners (rail_mode, project row rail_mode_peak). The logic, the bit drivers, the limiter's gain stages and the array run from vdd_core, the pins enter through thick-oxide receivers, and the trim level shifters' input inverters are thick-oxide devices. Only the limiter's self-biased input stage stays on vdd, where its pfet sees 1.916 V from drain to source at fast_cold (0.982, the worst device of the stress bench). At start-up at fast_cold, however, vdd_core follows vdd to 1.979 V for about 215 ns (Start-up).

Behavioural model
-----------------

``model/gaydpa_model.sv`` is a real-number SystemVerilog model of the macro for simulations of the transmitter around it. It holds the code through the same two flops as the logic and gives the amplitude and phase of the 900 MHz component at the 50 ohm load. Its equations are those of the drain node: the shunt inductor with its series loss from vpa, the series capacitor into the load, the drain's capacitance and conductance, and the current of the cells that are on, which a table gives against the carrier's phase and the drain voltage. The model integrates them over 14 carrier cycles from rest and takes the fundamental over 10 more, once for each count of cells and trim code that it meets.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - clk, rst_n
     - logic
     - As the macro's pins. rst_n clears both flops at once.
   * - code[4:0]
     - logic
     - Amplitude code, sampled at the rising edge of clk. Its amplitude appears at the next rising edge.
   * - trim[3:0]
     - logic
     - Trim code, taken at once.
   * - carrier_phase_deg
     - real
     - Phase of the carrier at rf_in, added to the output's phase at once.
   * - amplitude_v
     - real
     - Peak voltage of the 900 MHz component at the 50 ohm load.
   * - phase_deg
     - real
     - Its phase in degrees, as the phase of a cosine (amplitude_v cos(2 pi 900 MHz t + phase_deg) at the load) on the time origin of the carrier sin(2 pi 900 MHz t + carrier_phase_deg) at rf_in.

The parameter PARAMETERS names the parameter file, which the model's block benches write at one corner (the cascode bias alone, the match and the array at 900 MHz, and one site cut from the extracted array with its drain held at dc levels). The model holds the amplitude and phase constant over each clock period. Away from the pick the trim is a linear interpolation in vg2 between the tables at trims 0, the pick and 15, which no transistor run has checked yet: at tt, 25 C, 1.8 V and 3.3 V the model gives 14.96, 16.16 and 16.58 dBm at trims 0, 8 and 15 (model bench of the CI run of a3cd162), and the recorded run trim_curve 14.73, 16.14 and 16.62 dBm (extracted array). It leaves out the drain's settling over the first carrier cycles after a code step, the odd bits' 1.4 to 3.3 ns delay, harmonics, supply ripple, mismatch between cells, and the behaviour when the carrier stops.

The recorded run model_records (``make model-records``, commit e10c916, model at typical and trim 8) passed 2000 symbols of 5 MHz 16-QAM (4.09 Msym/s, root-raised-cosine roll-off 0.22) through the model with the envelope's peak at code 31. With memoryless lookup-table predistortion of amplitude and phase from the model's own codes it gave 0.82% EVM and -42.2 dB in the adjacent channel at 5 MHz (both channels measured over 4.09 MHz), and without predistortion (code in proportion to the envelope, no phase correction) 2.73% and -36.2 dB. Most of that is the 5-bit amplitude itself: the same signal through an ideal amplifier whose amplitude is in proportion to the code gives 0.69% EVM and -43.9 dB in the adjacent channel, and the unquantized envelope -67.8 dB (computed with ``gaydpa/evm.py`` alone, no circuit).

.. figure:: model_spectrum.png

   Spectrum of the model's output envelope in the recorded run model_records, made by ``scripts/datasheet_plots.py``.

Layout
------

Only the unit array is drawn, by ``scripts/layout/unit_array.py`` (klayout.db), as 4 by 8 sites in a ring of 28 dummy cells, every cell in the same orientation on a pitch of 26 by 24 um, 260 by 144 um in all. Site k sits at column k mod 8 and row k div 8, and the spare site 31, its bit on vss, at the top right. The carrier reaches every NAND input through an H-tree of 0.3 um wire with the same path length to every site. vg2 is one met3 plane holding the bottom plates of the 60 MIM capacitors (one a cell, dummies included), vss is one met4 plane holding their top plates, and the drain runs on met5 above it, a 4 um stripe over each column into a trunk and a tab to the pin. The dummies keep the cell's poly, metal, taps and MIM but hold no transistor. The limiter, the bias, the level shifters, the rail regulator with its decoupling, the carrier guard, the pin receivers, the bit drivers and delays and the match are not drawn, and every bench simulates them from their schematics.

.. figure:: unit_array.png

   The drawn unit array, rendered from ``build/layout/unit_array.gds`` by ``make png``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Wiring capacitance of the carrier, before the 32 NAND inputs
     - 255 fF
     - extracted, ``signoff extract signoff/unit_array.toml``
   * - Wiring capacitance of the drain
     - 598 fF, of which 568 fF to vss and 18 fF to vg2
     - extracted
   * - Wiring capacitance of vg2
     - 4705 fF
     - extracted
   * - met5 drain width for 60 mA peak
     - tab 8 um against 5.9 um needed, stripe 4 um against 0.8 um
     - the PDK's met5 rating of 10.17 mA/um at 90 C, asserted by the layout script
   * - DRC (the PDK's KLayout deck and Magic) and LVS
     - no error, 412 devices and 36 ports match
     - CI7, drc and lvs
   * - Enclosure of every diffusion and tap by nsdm or psdm (the PDK's rules nsd.5a, nsd.5b, psd.5a and psd.5b, which signoff's DRC does not report)
     - no miss against 0.125 um
     - checked by the layout script, which writes no GDS on a miss

The extraction splits every transistor into its fingers, where LVS counts 412 devices after merging (CI7).
