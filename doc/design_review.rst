Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and fixed where a case failed. A second review of the plan added three cases (R1 to R3). Each case below keeps the run or test that covers it and its state in the current design. Figures are from the schematic runs named in the README.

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
     - ``make sweeps`` (runs slow_pick_minus_one and fast_pick_plus_one), recorded in the README. Open: at one code below the ss pick, slow_hot gives 12.96 dBm against 13; at one code above the ff pick the step ratio holds (0.299).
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
     - The row is judged at each corner's own vdd and stays unmet at fast_cold for vdd alone. The datasheet states the conflict.
     - stress at every corner, printing ``thick_ratio`` and the worst device.
   * - DR7
     - At trim 15 the cascode's gate to drain reached 0.93 to 0.99 of its rating.
     - medium
     - Trim range from the measured spread, top tap set so the switch's drain stays under 1.95 V.
     - stress at trim 15 and 3.6 V, with the project's own ``stress_thick`` and ``stress_switch`` rows.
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
     - trim prints ``trim_stepN_db`` at typical. Steps are not yet even in dB: the cell flattens at the top taps.
   * - DR12
     - CI was counted at 120 CPU minutes without the start-up deck and faults.
     - medium
     - Budget recounted, and the one planted circuit fault aims at the short stress bench.
     - The unit's time and the whole run's wall time on 8 cores are in the README.
   * - R1
     - The stress row, unmet at fast_cold for vdd alone, would hide real overstress of a switch or a cascode.
     - medium
     - Project rows ``stress_thick`` (every thick-oxide device) and ``stress_switch`` (each switch's drain above its source, gate and bulk) at 3.6 V and trim 15, both bound at every corner.
     - stress at every corner.
   * - R2
     - Power read as mean v squared over R counts the harmonics of the switched waveform, about 0.9 dB high.
     - medium
     - Every bench, the efficiency figure and the trim take the 900 MHz component in the 50 ohm load, over whole carrier cycles. The README's Ports section defines output power so for the tester, and the datasheet, not written yet, is to repeat it.
     - pytest of the phasor on a square wave (fundamental only).
   * - R3
     - If the carrier stops at a non-zero code, the cells can park on and the inductor kicks the drain when they open.
     - medium
     - The README's operating requirements ask for code 0 or rst_n low before the carrier stops and until the limiter toggles again; the datasheet, not written yet, is to repeat them. No circuit holds the cells off by itself yet. The stress bench runs a 20 ns carrier gap at code 31.
     - Project row ``stress_carrier_gap`` at every corner: unmet at fast_cold (1.58), listed in ``signoff/pending``.
