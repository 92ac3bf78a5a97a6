Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and fixed where a case failed. A second review of the plan added three cases (R1 to R3), and a review of the first whole circuit, which reran its decks with one change at a time, added DR13 to DR19. A review of the real-number model and its benches, by reading and by runs of the model in Icarus on stored parameter files, added M1 to M8. A review of the circuit with its unit array drawn and extracted added DR20 to DR27, and later checks of the circuit added C1 to C6. Each case below keeps the run or test that covers it and its state in the current design. Figures name their run, and say whether they come from the schematic or the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and state
   * - DR1
     - A vdd tap for vg2 left the cascode no overdrive at slow_cold and moved power by about 4 dB over the vdd range.
     - high
     - vg2 is a tap of a two-diode thick-oxide reference fed from vpa.
     - fullcode at slow_cold and slow_hot with the ss pick (met). The 25 C sweep of vdd 1.62, 1.8 and 1.98 V (``make sweeps``, run vdd_sweep) moved pout by 0.36 dB, recorded in the README.
   * - DR2
     - With the cell's resistance all in MOS devices, k moved by about 2 over the corners, and the power and step rows could not both hold.
     - high
     - A res_high_po ballast in each cell's drain leg. The stack now carries most of the resistance at the trimmed code, because the trim needs the cascode's leverage (design notes). The step row holds with a wide margin, since the cells saturate near their current peak.
     - ``make sweeps`` (runs slow_pick_minus_one and fast_pick_plus_one), recorded in the README. Closed for power: with the beta-multiplier feed, one code below the ss pick gives 13.80 dBm at slow_hot on the extracted array (12.96 dBm before), and with the ladder that ends at 0.90 of ref, trim 9 below the pick of 10 gives 13.82 dBm. fast_pick_plus_one (0.299) is from the first bias and was not run again.
   * - DR3
     - The staircase ended before codes 30 and 31 reached the drain.
     - medium
     - The staircase runs two periods longer, and windows follow the thermometer count at the cells.
     - pytest of the window finder on a staircase lagged by two periods (top code recovered) and one missing its last code (fails). The logic bench checks the two-edge latency.
   * - DR4
     - Only the code register had a reset, so rst_n left the cells switching.
     - medium
     - The decoder's flops reset asynchronously to zero.
     - Icarus reset test with clk held still (``unknown_outputs``). The function bench asserts rst_n with clk stopped at code 31 and prints ``reset_drop_db``.
   * - DR5
     - A start-up run of the whole macro with the carrier on cost far more than the CI budget.
     - high
     - Two transients: bias at code 0 without carrier at coarse steps, and the limiter with its load and carrier for about 1 us.
     - startup at every corner. CPU time at slow_cold is recorded in the README.
   * - DR6
     - The stress row was planned at vdd 1.8 V, which is no corner.
     - medium
     - The row is judged at each corner's own vdd. At vdd 1.98 V it is met by the regulated thin-oxide rail (DR20).
     - stress at every corner, printing ``thick_ratio`` and the worst device. Met.
   * - DR7
     - At trim 15 the cascode's gate to drain reached 0.93 to 0.99 of its rating.
     - medium
     - Trim range from the measured spread, top tap set so the switch's drain stays under 1.95 V.
     - stress at trim 15 and 3.6 V, with the project's own ``stress_thick`` and ``stress_switch`` rows. The ladder now ends at 0.90 of ref in 1.54% steps, which put the picks at 5 (ff) and 10 (ss). The 100-sample run on the extracted array (``make sweeps``, trim_mismatch_100, with the odd bits behind kit delay buffers before the RC delay replaced them) picks 5 to 9 at typical (sigma 0.81 codes) and gives 15.97 to 16.32 dBm untrimmed (sigma 0.068 dB) and 15.998 to 16.143 dBm trimmed (sigma 0.034 dB); the picks at the process corners plus 3 sigma, 2.4 codes, stay inside 0 to 15.
   * - DR8
     - A large choke resonating only the array dropped up to 0.7 V of vpa in its series resistance.
     - medium
     - The match's shunt inductor is the choke (13.8 nH, 3.9 ohm).
     - fullcode prints ``vpa_drop_v`` beside ``drain_eff_pct``.
   * - DR9
     - The efficiency estimates exceeded the switched waveform's bound, and duty error cost more at slow corners.
     - high
     - Efficiency budget from that bound. Duty at the switch gates held to 50 +3/-5%.
     - fullcode prints ``drain_eff_pct`` and ``duty_pct`` at every corner.
   * - DR10
     - Switching moved vg2, which still held 91% of its step at 40 ns with 11 to 29 pF.
     - medium
     - At least 60 pF on vg2 (47 pF in the bias, 16 pF local) and at most 30 kohm source resistance.
     - fullcode at typical and slow_cold run to 40 ns (CI) and to about four time constants of vg2 (``make sweeps``, runs vg2_settling and vg2_settling_slow_cold), recorded in the README. pout moved by 0.05 dB at each, within the 0.1 dB of the case.
   * - DR11
     - Equal ladder segments on a cascode give uneven dB steps near the picks.
     - medium
     - Ladder segments in equal ratios, each code's step printed.
     - The recorded run trim_curve (``make sweeps``) gives the power at every trim code at tt, ss and ff. Steps are not yet even in dB: the cell flattens at the top taps.
   * - DR12
     - CI was counted at 120 CPU minutes without the start-up deck and faults.
     - medium
     - Budget recounted. The planted faults aim at short checks: the swapped stack at the drawn array's LVS, the drain plane of the layout at the fullcode bench's efficiency, the swapped trim bits at the model bench's trim row (its block benches and the model, about 2 minutes a corner, instead of the 32-code staircase), and the decoder's comparison at the logic bench.
     - The unit's time and the whole run's wall time on 8 cores are in the README.
   * - R1
     - The stress row, unmet at fast_cold for vdd alone, would hide real overstress of a switch or a cascode.
     - medium
     - Project rows ``stress_thick`` (every thick-oxide device) and ``stress_switch`` (each switch's drain above its source, gate and bulk) at 3.6 V and trim 15, both bound at every corner.
     - stress at every corner.
   * - R2
     - Power read as mean v squared over R counts the harmonics of the switched waveform, about 0.9 dB high.
     - medium
     - Every bench, the efficiency figure and the trim take the 900 MHz component in the 50 ohm load, over whole carrier cycles. The README's Ports section and the datasheet define output power so for the tester.
     - pytest of the phasor on a square wave (fundamental only).
   * - R3
     - If the carrier stops at a non-zero code, the cells can park on and the inductor kicks the drain when they open.
     - medium
     - The carrier guard (DR21) holds the cells off through a gap, and the requirement on the user to turn the cells off first was dropped. A stop within 10 ps in the carrier's high half is not yet held (design notes, The carrier guard).
     - Project rows ``stress_carrier_gap`` and ``stress_carrier_gap_all`` at every corner, met. Stops in the high half open in ``signoff/pending`` (carrier_stop_high_half).
   * - DR13
     - Drain and vss straps of about 1 ohm a site meeting at ideal nodes hid their common resistance, about 0.2 dB an ohm at slow_hot, and the drain capacitance that detunes the match.
     - high
     - The drawn array's met5 drain strap has 0.140 ohm and its met4 vss plane 0.012 ohm of common resistance at the high corner, computed by the layout script from sheet resistance and squares. The extraction is capacitance only, so these resistances are not in any simulation. The shunt inductor was tried at 12.6 nH against the extracted drain (0.60 pF of wiring): 13.80 dBm at slow_hot against 13.82 dBm at 13.8 nH, so 13.8 nH was kept.
     - ``pout_extracted`` (signoff/unit_array.toml) and every row of the whole macro on the extracted array. The recorded run bond_wires_slow_hot (``make sweeps``) and the return impedance in the README.
   * - DR14
     - vg2 reached the cascodes with no route resistance, and the local MIM had vg2 on its top plate under the drain strap, so the drain coupled to vg2.
     - high
     - Each site and each dummy carries a 20 by 20 um MIM with vss on its top plate, about 48 pF in the array against 13 pF in the bias. vg2 is a met3 plane with 0.094 ohm of common resistance, and the extracted drain-to-vg2 capacitance is 17.8 fF.
     - ``pout_extracted``, and ``vg2_ripple_mv`` printed by fullcode at every corner.
   * - DR15
     - The H-tree was a lumped estimate, and doubling its capacitance cut the duty to 45.1% and the power to 13.02 dBm at slow_hot.
     - medium
     - The drawn tree is 0.3 um wide with an equal path to every site, and extracts to 249 fF of wiring before the 32 NAND inputs, within the limiter's sizing. No repeater was needed.
     - ``duty_pct`` printed by fullcode and ``pout_extracted`` at slow_hot and slow_cold.
   * - DR16
     - The crossing of ff, 85 C, vdd 1.62 V and vpa 2.7 V gave 13.15 dBm at the ff pick, below slow_hot.
     - medium
     - The beta-multiplier feed of DR17 raised it to 13.89 dBm (schematic with wire estimates, before the array was drawn).
     - Project row ``pout_fast_hot_low`` (fullcode at fast_cold with 85 C, 1.62 V and 2.7 V), at least 13 dBm.
   * - DR17
     - vg2 fell 108 mV from 3.3 to 2.7 V of vpa because the reference's feed resistor followed vpa, and the cells lost 15.5% of their current to mobility from 25 to 85 C.
     - medium
     - A beta multiplier from vpa feeds the two-diode reference, so its current does not follow vpa and rises with temperature (design notes). vg2 now moves about 20 mV from 2.7 to 3.6 V. Full-code power at slow_hot went from 13.22 to 13.95 dBm at the ss pick and from 12.96 to 13.85 dBm one code below (schematic with wire estimates, before the array was drawn).
     - fullcode at slow_hot, and the recorded run slow_pick_minus_one.
   * - DR18
     - A code step from 0 to 31 with the carrier running took a cascode's gate to drain to 1.10 of its rating at fast_cold and the ff pick, which the stress rows at code 31 and trim 15 never showed.
     - high
     - Fixed. The overshoot comes from the shunt inductor building its current after the step; the odd sites now turn on at least one carrier period after the even ones (an RC delay on the odd bits), and the ladder stops at 0.90 of ref, which keeps the late switches' drains under 1.95 V at slow_hot (design notes). The thin-oxide overshoot above vdd was fixed with a core rail below vdd.
     - Project rows ``stress_steps_thick`` and ``stress_steps_switch`` at every corner at 3.6 V, trims 0, the pick and 15, every cycle counted. ``signoff sim`` on the extracted array: 0.988 thick at fast_cold, 0.962 switch at slow_hot.
   * - DR19
     - The shunt-inductor, series-capacitor match is a high-pass, so H3 at the load is higher relative to the carrier than at the drain, while the design notes said that the match filtered harmonics.
     - medium
     - The claim was removed. fullcode prints H2 and H3 at the load, and the README states the filtering that the board must add.
     - ``h2_dbc`` and ``h3_dbc`` printed by fullcode at every corner.
   * - DR20
     - The locked stress row read 1.0164 at fast_cold, set by the bit buffers' input pairs with their inputs held at vdd by the logic, the trim level shifters' thin-oxide input inverters, the array's NAND and drivers on a rail 20 mV below vdd and the limiter's output stage. The design note said that no circuit could meet the row.
     - high
     - A regulator (``cells/rail_regulator.spice``) holds vdd_core near 1.86 V above vdd 1.90 V and near vdd below it, with a pfet_g5v0d10v5 pass device and a bandgap from vpa. The logic, the bit drivers, the limiter's gain stages and the array run from it, the pins enter through thick-oxide receivers, and the level shifters' input inverters are thick-oxide. The design note was corrected (design notes, Thin-oxide rating against the 1.98 V supply).
     - Locked rows stress (0.982 at fast_cold) and rail_stability (58.0 degrees at slow_cold), and pout at slow_hot (13.98 dBm against 13.91 before), CI run of a723822. Met. Start-up at fast_cold still takes the rail to 1.979 V for about 150 ns, open in ``signoff/pending`` (startup_rail_overshoot).
   * - DR21
     - When the carrier stopped at code 31 the limiter stayed high for 5.6 ns, and when it returned with code 31 held all 31 cells started in one carrier cycle (1.138 rated alone).
     - high
     - A pulse cut and a late-edge block in the limiter's second gain stage end a held pulse, and a carrier-loss flag (``cells/carrier_guard.spice``) holds the bits low through and gates and releases the even and then the odd bits when the carrier returns (design notes, The carrier guard).
     - Project row stress_carrier_gap, the stress bench rating the stop and the return (0.948 at fast_cold, CI run of a723822), and stress_carrier_gap_all for every device (0.989). Recorded runs carrier_gap_2ns, carrier_gap_20ns and carrier_gap_1us at fast_cold and 3.6 V: 0.956, 0.948 and 0.948. Met. Stops in the carrier's high half open in ``signoff/pending`` (carrier_stop_high_half).
   * - DR22
     - Two via1 cuts carried each cell's whole current, 1.29 to 1.85 times their rating, and the layout script asserted met5 only.
     - high
     - Eight via1 on the switch's drain bar, four on each cascode source row, a 1.45 um met2 riser, and the script's assert on every via and metal of the path at ff, -40 C, 3.6 V and trim 15 (1.21 mA mean and 2.56 mA peak a cell).
     - ``make layout`` (the asserts) and the README's layout table. Met, the highest share 0.74 of a rating.
   * - DR23
     - Each row's vdd was a 0.5 um rail fed from the left spine only, 88 mV of extra dip at column 7 at typical.
     - medium
     - 2 um rails fed from both spines, joined by a met3 strap.
     - The layout script's computed drop, 3.5 mV mean and 25.3 mV at the switching edge, in the README's layout table. The extraction is capacitance only, so no bench sees the drop.
   * - DR24
     - vg2 hung from a ladder tap of up to 25.7 kohm: 21 to 35 mV peak of carrier ripple, a dip at carrier start that recovered over 1.4 us, trim probes 0.09 dB low and start-up at slow_cold 9.53 us.
     - medium
     - A buffer drives vg2 from the tap (an nmos pair, a pfet mirror and a common-source pfet from vpa), with 24 stacks of MIM over thick-oxide MOS capacitors (design notes, vg2 from a buffer).
     - Project rows vg2_stability (70.2 degrees at fast_cold) and vg2_ripple (34.3 mV at fast_cold), startup at slow_cold (0.74 us), CI run of a723822, and the recorded run trim_probe_settling (-0.023 and -0.014 dB at trims 4 and 11). Met.
   * - DR25
     - The README named only H3 and gave no rejection figure for the board's filter.
     - medium
     - None yet.
     - Open.
   * - DR26
     - Holding amplitude and phase for each clock period puts images at 45 MHz from the carrier, near -35 dBm in 100 kHz against -36 dBm below 1 GHz.
     - low
     - None yet.
     - Open.
   * - DR27
     - The pending list gave the limiter's settling as the reason for the model's gap to the transistors at trim 0, while the review measured 0.017 dB from it and found vg2's dip at carrier start the cause.
     - low
     - None yet. The pending item's reason was corrected.
     - Open, model_trim_agreement in ``signoff/pending``.
   * - M1
     - The codes bench runs the model only at the pick, where the trim tables cancel, so trim tables five times too large left the staircase unchanged, and the model's trim was compared with no transistor run. At tt, 25 C, 1.8 V and 3.3 V the model bench (model, CI run of a3cd162) gave 14.96, 16.16 and 16.58 dBm at trims 0, 8 and 15 against 14.73, 16.14 and 16.62 dBm in the recorded run trim_curve (extracted array).
     - medium
     - None yet. The model's power away from the pick is a linear interpolation in vg2 between tables at trims 0, the pick and 15, and is stated so in the README and the datasheet, with the comparison above. Note that trim_curve's 20 ns probes start the limiter from its operating point, while the model's tables start it settled. A row against transistor runs at trims 0 and 15 with a settled limiter would close it.
     - Open. model bench (``model_trim_monotonic``) checks only that the model's power rises with the trim.
   * - M2
     - A failure in the model's step ended the codes bench before it printed the staircase's own figures.
     - medium
     - The bench prints the transistor figures first, then ``model_error_db``, then ``evm_pct``, and a failure in a later step still fails the bench.
     - codes at every corner.
   * - M3
     - ``evm_pct`` takes its lookup tables from the model and plays them back through the same model, so an error of the model common to every code leaves it unchanged.
     - low
     - None. The row measures the 5-bit amplitude and the memoryless path after predistortion, as the specification defines it, and the README says so. The model's own error is the agreement row's.
     - codes at every corner (stretch).
   * - M4
     - The model's mid-step stages took the cell current of the step's start, which put its phase 0.47 degrees late at every code.
     - low
     - The mid-step stages take the mean of the two samples.
     - pytest of the model on cells of known current (``tests/test_model_sv.py``), within 2 degrees.
   * - M5
     - The model read a parameter file with text after its last table, and did not check that levels and tables rise.
     - low
     - The model fails on either.
     - pytest with a trailing line and with falling levels, both must fail.
   * - M6
     - The adjacent channel 5 MHz wide began at the edge of the signal's own channel, where the window's skirt alone read -48.7 dB.
     - low
     - Both channels are measured over the symbol rate (4.09 MHz) at 5 MHz spacing.
     - Recorded run model_records.
   * - M7
     - The docs said that the model integrates until the cycles repeat, while it runs a fixed count, and the design notes quoted the model's per-corner agreement from scratch runs that left no run folder.
     - low
     - The docs state the count (14 cycles from rest, then 10 measured), which 24 and 80 cycles matched, and the figures come from the clean-clone CI run.
     - README, design notes.
   * - M8
     - The datasheet did not say which phase the model gives, and the limiter's settling check compared two means 50 ns apart, which a bias drifting with a 1 us time constant passed while still 36 mV from its end.
     - low
     - The datasheet states the phase of the cosine on the carrier's time origin. The check fits an exponential through three means (50, 75 and 100 ns) and fails if more than 1 mV of drift is still to come.
     - codes and model at every corner.
   * - C1
     - Codes changing with the clk pin's edge were taken at that edge, since the clk receiver reached the 36 flops late.
     - high
     - Stronger clk receiver, code and rst_n receivers delayed by an RC and a Schmitt trigger, constraints at the pins.
     - pin_timing (met).
   * - C2
     - With vdd held near the rail's mode change, the comparator, without hysteresis, flipped without end and vdd_core swung up to 464 mV.
     - high
     - 46 mV of hysteresis in the mode divider, a weaker default pull-up.
     - rail_mode (met).
   * - C3
     - Thin-oxide devices passed their rating at fast_cold: receivers with switching pins, and bit drivers returning after a gap that raised the rail 50 mV.
     - medium
     - Thick-oxide receivers, a fading rail load in the carrier guard.
     - pin_receiver_stress and stress_gap_early (met), stress_gap_late (unmet, C5).
   * - C4
     - A gap early in a transmission met an unarmed rail load, whose fade capacitor charged only through its resistor; vdd_core rose 49 mV.
     - low
     - A pfet charges it as the carrier starts.
     - stress_gap_early (met), stress_gap_late (unmet, C5).
   * - C5
     - With the and gates extracted, a bit rising with a carrier edge lifts its NAND 100 mV above vdd_core: 1.0016 after a late gap.
     - low
     - None: three attempts failed (design notes).
     - stress_gap_late (unmet, pending); code steps unrated.
   * - C6
     - The p-tap row of each cell ran to the cell's edges, so at the outer edge of the dummy ring psdm enclosed it by 0 against 0.125 um (the kit's rules psd.5a and psd.5b, 12 places). signoff's DRC does not report the rule.
     - low
     - The tap row stops 0.135 um inside each cell, under psdm to the cell's edges.
     - The layout script's implant check at ``make layout`` (no miss) and ``tests/test_layout_implants.py``; the extracted netlist is unchanged (design notes).
