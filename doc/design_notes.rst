Design notes
============

Each entry is a failure met while the macro was designed, with its cause and the fix. Figures come from schematic runs unless stated.

Cascode pins in the wrong order
-------------------------------

The first array run left the drain at vpa with no current. The cascode was written with its gate and source exchanged, so vg2 sat on its source. The kit's MOSFETs take d, g, s, b, and the line was corrected.

Drain load of 55 ohm gave too much power and no trim leverage
-------------------------------------------------------------

The first cell (switch 16 um, cascode 60 um, ballast 5.73 um by 3 um) into the planned 55 ohm drain load gave 18.8 dBm at vg2 of 2.4 V with an ideal carrier. Halving the cell and raising the drain load to about 100 ohm (13.8 nH shunt, 3.5 pF series, a loaded Q near 1) brought it to 16.1 dBm at the same efficiency near 41%. Note that this match (shunt inductor, series capacitor) is a high-pass and does not filter the harmonics, which the board must do. With the ballast then carrying most of the cell's resistance, moving vg2 from 2.0 to 3.2 V moved power by only 0.4 dB, far less than the process spread that the trim must cover.

Trim could not reach 16 dBm at typical
--------------------------------------

With a switch of 8 um, a cascode of 18 um and a ballast of 2.85 um by 1.5 um, the bias's taps (1.42 to 2.02 V at typical) reached only 15.3 dBm at trim 14, and the trim routine clamped at 15. The cell's power flattens above about 2 V of vg2, where the ballast and the switch limit it. The stack was made stronger (switch 10 um, cascode 40 um, ballast 2.85 um by 1 um), which puts 16 dBm near the middle of the taps: the typical pick is 7, ss picks 8 and ff picks 5.

This departs from the plan's split, in which the ballast carried about half of the on-resistance. At the trimmed code the cascode now works near its saturation at the current peak, so power follows vg2 strongly (the trim's leverage) and also follows mobility. The step row is not at risk (the smallest step is above half the mean step), but slow_hot at 2.7 V is the tightest row, at 13.2 dBm against 13.

Carrier duty at slow_cold
-------------------------

The carrier reached only 1.40 V of 1.62 V at slow_cold and the switch gates saw a duty of 41.6%. The H-tree driver had been sized for 0.3 pF, while the array's wire estimate was 0.62 pF. The wire estimate was revised to 0.32 pF for a tree over 4 by 8 sites, the last two limiter stages were widened (8/4 um and 32/16 um), and the NAND's pull-ups were doubled to 2 um because its rising edge lagged at ss and -40 C. Duty at the switch gates is now 45.7 to 48.9% over the corners.

The gate-level logic run is slow
--------------------------------

The synthesised logic (83 cells, 36 flops) took 150 s for 111 ns at 20 ps steps. The fullcode bench now runs it for four periods at 50 ps steps and takes the current over the last two.

The vg2 settling runs outlast the time-out
------------------------------------------

The first settling run stopped at 2 us, which the start-up bench's bias transient later showed to be only about two time constants of vg2 (0.94 us at typical, about 1.5 us at slow_cold). Runs to 4 us at typical and 6 us at slow_cold then hit signoff's 30 minute time-out and gave no figure. ``scripts/sweeps.py`` now runs them on a copy of the configuration in ``build/`` with patience 4, and they took 30 and 45 minutes of one core.

Carrier gap at code 31
----------------------

With the carrier stopped for 20 ns at code 31 and trim 15 at fast_cold and 3.6 V, the limiter came to rest with its output high, so all 31 switches conducted about 150 mA of dc through the shunt inductor. When the carrier returned and the cells opened, the drain rang to 11.0 V and a cascode's gate to drain reached 8.8 V against its 5.5 V rating. Where the limiter rested depended on the corner (high at typical and fast_cold, low at the slow corners), because every stage had the same 2:1 ratio and so the same trip point.

The first gain inverter's nfet was widened from 1 um to 1.5 um, which puts its trip about 0.3 V below the self-bias point, so the carrier now rests low at every corner and no dc flows in a gap. An nfet of 3 um parked just as well but cut the duty at the switch gates to 24% at slow_hot, because the first stage's output swings far less than the rails at 900 MHz. The remaining duty loss of about 4% is given back by the NAND's 1 um pull-ups, and the duty at the switch gates is now 47.4 to 50.9% over the corners.

The gap still overstresses the cascodes. As the carrier stops, the limiter's input drifts back to its bias over the 40 ns of its coupling and feedback, and the carrier stays high for about 3.5 ns on the way (20.67 to 24.09 ns at fast_cold in the run of the review of the first whole circuit). The inductor current built up in that time rings the drain to 10.8 V, and a cascode's gate to drain reaches 8.7 V. The requirement on the user (code 0 or rst_n low before the carrier stops, and until the limiter toggles again) stood until the carrier guard (below) held the cells off by itself.

Power at slow_hot
-----------------

Full-code power at slow_hot is 13.27 dBm against 13, with the ss pick. Runs of the same bench with one condition moved back to 25 C, 3.3 V or 1.8 V show where the 2.9 dB below the trimmed 16 dBm go: 1.70 dB to vpa at 2.7 V, 0.85 dB to 85 C and 0.35 dB to vdd at 1.62 V. A wider switch (16 and 20 um) and a stronger cell lowered the margin, because the trim then picks a lower vg2 where the cascode is more current-limited and follows mobility more. More ballast with a wider cascode (80 um, ballast 2 um long) gave 13.54 dBm but cut the efficiency to 34% at slow_hot and put the drain's dc drop at 0.15 V at fast_cold, so the smaller cell was kept. vg2 itself fell by 112 mV between 3.3 and 2.7 V of vpa, since the reference's feed current followed vpa. The feed that replaced it is described below.

The margin is smaller than one trim step. The recorded run slow_pick_minus_one, fullcode at trim 7 (one below the ss pick) at slow_hot, gave 12.96 dBm, so an ss die whose trim lands a code low would miss the row at 85 C and 2.7 V. The review case DR2 stays open on this figure.

The dummy's NAND left a node open
---------------------------------

The first LVS of the drawn array found 28 more nfet_01v8 in the layout than in the schematic. In each dummy the node between the NAND's two series pull-downs had no contact, so those two devices were not shorted as in the schematic, and netgen kept them. The dummy then contacted that node too, and the ring has since lost its transistors (below).

Dummy devices slowed the benches
--------------------------------

Each dummy held the site's transistors and ballast with every terminal at vss. They made up 476 of the 1080 devices of the extracted array, and the fullcode bench at slow_hot took 5.4 minutes of one core on it against 2.5 minutes on the schematic with wire estimates, on a shared machine. The dummies now keep the site's poly, metal, taps and MIM but draw no diffusion and no resistor marker, so the extracted array holds 604 devices, and its wiring capacitance moved by less than 10 fF.

Drain coupling to vg2 through the plane's openings
--------------------------------------------------

Each site's drain stack passes the met3 vg2 plane through an opening. With 0.4 um between the drain's met3 and the plane, the extracted drain-to-vg2 capacitance was 41.8 fF over the 32 sites; with 1.0 um it is 17.8 fF, against 567 fF from the drain to vss.

Reference feed that followed vpa
--------------------------------

The two diodes of the cascode reference were fed from vpa through 12 kohm. At 2.7 V only about 0.7 V was left across that resistor, so the diodes' current halved from 3.3 V and vg2 fell by 108 mV at slow_hot, worth about 0.6 dB. Between 25 and 85 C vg2 followed the cascode's threshold, but the cells still lost about 15% of their current to mobility.

The resistor was replaced by a beta multiplier from vpa, mirrored eight times into the diodes. Its current goes as 1/(mobility R^2), so it rises by about 25% from 25 to 85 C. The diodes were narrowed from 20 to 6 um for an overdrive near 0.25 V, and the rise of that overdrive with the feed current lifts ref at 85 C by about 0.1 V against the old reference, at the same trim code. At slow_hot the power at the ss pick (trim 7) rose from 13.22 to 13.95 dBm, and one code below from 12.96 to 13.85 dBm. At the crossing of ff, 85 C, 1.62 V and 2.7 V it rose from 13.15 to 13.89 dBm at the ff pick (trim 2).

Three failures were met on the way:

- The ladder took 33 uA of a feed of 35 uA at ss, -40 C, so the diodes were starved and vg2's source resistance reached 37.7 kohm at trim 2. The ladder was made 1.5 times longer, which leaves the diodes about 10 uA there and puts the worst source resistance at 25.7 kohm (trim 0, ss, -40 C, 2.7 V).
- With 2 um pfets the multiplier's current rose by 25% from 2.7 to 3.6 V at ff and 85 C through channel-length modulation, and ref moved by 108 mV, as much as the resistor feed had. At 4 um long it moves by 25 mV, and the bias draws at most 132 uA from vpa (ff, 85 C, 3.6 V).
- The loop also rests with no current. The first start-up kick ended as soon as the multiplier ran, and vg2 then took 9.4 us to settle within 1% at ss, -40 C in a run of the bias alone, because the feed charged the 63 pF of decoupling through the ladder with only a few microamperes to spare. The kick now ends when the lower diode conducts, which gives 8.4 us in the same run.

Note that the reference now sits about 70 mV higher at 25 C than before, so the picks moved down (ss 7, ff 2). At ff the lowest code is about 0.17 dB below the pick.

The start-up bench still fails at slow_cold. vg2 comes within 1% at about 9.5 us, but it still moves by more than 0.1% in the last microsecond of the 12 us run, so the bench gives no figure. The time constant of the tap's source resistance and the decoupling (about 1.9 us at ss, -40 C with the array's route) sets it. A ladder 1.25 times the first cut's with the feed at nine times the loop's current came within 1% at 7.8 us, still moved at 12 us, drew 145 uA at ff, 85 C, 3.6 V and moved the ff pick to 1, so it was not kept. A lower source resistance at trim 0, or a start-up path that charges the decoupling directly and stops short of the lowest tap, is still to be found.

Code steps overstress an off cascode
------------------------------------

The stress bench holds code 31 and rates only settled cycles. The stress_steps bench steps every thermometer input between codes 0 and 31 through 1 kohm with 100 ps edges while the carrier runs, twice, the second pair half a carrier cycle later in phase, at trim 0, at the corner's own pick and at trim 15, and rates every cycle of the run. At code 0 the shunt inductor carries no current, so the first cycles after a step to 31 swing the drain further than the settled ones, and how far depends on where in the carrier cycle the cells turn on. At fast_cold and 3.6 V with the pick (trim 7), the drain reached 7.79 V after the first step and 7.57 V after the second, against 7.1 V settled. The spare site's cascode, which never conducts, then saw 6.05 V from gate to drain against 5.5 V (1.100). Trim 15 gives a higher drain but also a higher vg2 and reads 1.079, and trim 0 reads 1.019, so a low vg2 with a step is the worst case and not the top tap. The first version of the bench, with a single pair of steps, read 1.041 at fast_cold on the circuit before the core rail (next entry), where the present bench reads 1.084. The step's phase accounts for most of the difference, and the core rail's higher duty adds 0.016.

The gate to drain is the drain's peak less vg2, and the drain's peak after a step barely falls as vg2 rises. Three runs of a scratch deck of the core at fast_cold and 3.6 V, with vg2 held by a source in place of the bias and a step from 0 to 31, show it:

.. list-table::
   :header-rows: 1

   * - vg2 held at
     - Cascode gate to drain
     - Switch drain
   * - 1.64 V (near the ff pick of the first bias)
     - 6.05 V (1.10)
     - not recorded
   * - 2.08 V
     - 5.93 V (1.08)
     - not recorded
   * - 2.40 V
     - 5.71 V (1.04)
     - 1.953 V (1.002)

A higher vg2 alone cannot meet the row, because the switch's drain reaches its own 1.95 V first. The step's overshoot comes from the shunt inductor, which holds no current at code 0 and must build the cells' dc current in the first cycles after the step. The beta-multiplier feed (below) lowered the ff pick's vg2, which moved this figure the wrong way. The fix that holds, a turn-on spread over two carrier cycles, is the next entry. The bench finds the switches and the thick-oxide devices by model and nets (a thin-oxide nfet in series with a thick nfet's channel), so that it also rates an extracted array whose devices are renamed.

Sites turned on over two carrier cycles
---------------------------------------

The overshoot after a step to 31 is the shunt inductor catching up: in the first carrier cycle the 31 sites pull the drain's mean down to 2.3 V, since the inductor holds no current at code 0, the inductor's current then overshoots, and the second cycle's peak reaches 8.02 V against 7.30 V settled (fast_cold, 3.6 V, trim 15, the stress_steps deck on the extracted array). A scratch deck of that run, with each thermometer input stepped at its own time, showed that the overshoot goes when the sites turn on over two carrier cycles, because the inductor then carries half the current before the second half starts. The drain's peak after the step, over up to four phases of the step against the carrier:

.. list-table::
   :header-rows: 1

   * - Late group behind the early one
     - Drain peak after the step
   * - none (the circuit before)
     - 7.99 to 8.03 V
   * - every fourth site 0.35 ns more (0, 0.35, 0.7 and 1.05 ns)
     - 7.30 to 7.52 V
   * - odd sites 0.8 ns
     - 7.30 to 7.71 V
   * - odd sites 1.0 ns
     - 7.30 to 7.32 V
   * - odd sites one carrier period (1.11 ns), one phase
     - 7.30 V

The cells gate the bit with the carrier, so a site whose bit arrives less than a period after another's can still start in the same cycle, and the delay must be at least a period at the fastest corner. Five kit delay buffers (clkdlybuf4s50_1) on each odd bit gave 1.29 ns at fast_cold and 3.17 ns at slow_cold, but their 600 transistors slowed every deck of the whole macro (a typical fullcode deck of 40 ns took 105 s of one core with them on a busy machine); the kit's dlygate4sd3_1, tried before them, stops ngspice at ss and 85 C, where the bin of its 0.42 by 0.5 um pfet_01v8_hvt has a negative Dsub. The odd bits now charge a 0.14 pF MIM capacitor through about 18 kOhm of high-resistance poly ahead of their bit buffer (``cells/bit_delay.spice``). A scratch deck of the delay and the buffer at each corner's supply, against a buffer alone, gave on the rising bit 1.40 ns at fast_cold (res and cap low), 2.07 ns at typical, 3.11 ns at slow_hot and 3.26 ns at slow_cold, and on the falling bit 1.96 to 4.51 ns, since the buffer's threshold sits below half the supply. The same typical fullcode deck took 28 s with the RC delay on an idle machine and gave the power of the buffer chain to 0.001 dB. The code's latency to the odd sites grows by that much, a fifth of a clock period at most.

The spread moved the stress to the switches at slow_hot. The late sites' switch drains rest at vg2 less a threshold at code 0 and follow the drain's swings upward, and with only the early half on, the drain's first trough (1.8 V) is too shallow to pull them down as the first trough of all 31 sites does. At slow_hot, 3.6 V and trim 15, with vg2 at 2.2 V, a late switch's drain reached 2.023 V (1.037), against 1.90 V (0.974) before. Early groups of 21 and 24 sites gave 1.054 to 1.072 in the scratch deck, since their larger first swing pumps the late nodes further. The ladder now stops short of ref: trim 15 is 0.90 of ref and the steps are 1.54% instead of 2.26%, so trim 15 at ss gives about what trim 11 gave, and the picks (5 at ff, 10 at ss) moved inside the probes at 4 and 11, which also answers the line's miss below its probes (below).

With both changes and the RC delay (``signoff sim`` of each bench on the extracted array): stress_steps at fast_cold 0.988 thick and 0.852 switch, at slow_hot 0.768 thick and 0.962 switch. With the buffer chain in place of the RC delay: fullcode at slow_hot 13.91 dBm at trim 10; startup at slow_cold 9.54 us; the whole corners of the last clean-clone CI run are in the README.

The stress_steps bench counted 128 switches
-------------------------------------------

The bench finds the switches as thin-oxide nfets in series with a thick nfet's channel, and it first checked that it had found one for each of the 32 sites. On the extracted array it found 128 and failed, because the extraction splits each switch into its four drawn fingers, every one on the same pair of nets. It now counts the distinct pairs of drain and source nets, one a site, and still fails unless that count is 32.

Thin-oxide nodes overshoot vdd at fast_cold
-------------------------------------------

At fast_cold vdd is 1.98 V, and the locked stress row read 1.0345 (``signoff sim signoff/gaydpa.toml stress --corner fast_cold``), a switch-gate driver's nfet at 2.017 V from drain to source. Every switching node of the core crossed its rails. The switch gate reached 2.023 V and -17 mV, the NAND output 2.016 V and -21 mV, the carrier 2.011 V, and the limiter's two inner gain stages 2.001 V and 2.012 V.

The gate peaks at the start of its falling edge. The NAND output is then rising while the driver's pfet still holds the gate at vdd, and the rising input drives charge through the driver's own gate-drain capacitance into its output. The switch's gate-drain capacitance plays no part here, since the switch's drain was still at 0.10 V when its gate peaked. The same feedforward lifts every inverter and the NAND by 10 to 45 mV. Sizing cannot remove it, because the injected charge and the holding device's conductance both scale with width.

The switching stages now run from a core rail, vdd_core, that sits below vdd by their own current. A res_generic_po of about 25 ohm from vdd feeds it, and 36 pF of cap_mim_m3_1 decouple it. The limiter's gain stages and the unit array run from it, while the limiter's self-biased input stage stays on vdd. The kit buffers that carry the bits take a filtered copy of vdd_core (about 100 ohm and 10 pF). Without the filter, the rail's ripple moved the buffer's inner node about 3 mV below ground, while the logic holds the buffer's input at vdd. A capacitor of 0.1 pF on each bit removed the NAND's kick of a further 0.7 mV, but the 31 bits would then draw about 6 pC from the filter's 10 pF at every step to code 31, so the bit capacitors were left out.

The lower rail moved the duty at the switch gates. With the whole limiter on it, the duty at slow_cold rose from 47.4% to 57% with a 20 ohm rail and to 66% with 30 ohm. With the input stage alone on vdd, it fell to 41.9%, and power at slow_hot fell by 0.3 dB, because the first gain stage's trip then sits lower against the self-bias point. That stage's nfet went from 1.5 um to 1.25 um, which gives back the trip, and the carrier still rests low in a gap (the stress bench's gap at fast_cold ends with the carrier at 0 V). The NAND's pull-ups went from 1 um to 0.8 um, which lengthens the gate pulse by about 3% and recovers the power that the lower gate drive costs. The scratch runs that chose these sizes were the stress deck cut to 20 ns at code 31 and trim 15.

The figures below are from ``signoff sim`` of the named bench at each corner, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Before
     - After
   * - Locked stress row at fast_cold
     - stress
     - 1.0345 (driver, 2.017 V)
     - 1.0158 (kit buffer's input, 1.981 V)
   * - Locked stress row at typical and slow_cold
     - stress
     - 0.944 and 0.864
     - 0.923 and 0.835
   * - Full-code power at slow_hot
     - fullcode
     - 13.22 dBm
     - 13.23 dBm
   * - Drain efficiency at slow_hot
     - fullcode
     - 40.8%
     - 39.0%
   * - Duty at the switch gates
     - fullcode
     - 47.3% at slow_hot
     - 47.5% at slow_cold to 51.6% at fast_cold (50.4% at slow_hot)
   * - Thick-oxide peak in a 20 ns carrier gap at typical
     - stress
     - 0.981
     - 1.020

The higher duty costs 1.8 points of efficiency at slow_hot and raises the drain swing, so the carrier-gap figure at typical now fails too. The gap row was open already at fast_cold (1.54), and the user's requirement to turn the cells off before the carrier stops covers both corners.

Thin-oxide rating against the 1.98 V supply
-------------------------------------------

With the 25 ohm core rail in place, the locked stress row read 1.0158 at fast_cold, 1.981 V against 1.95 V, where 1.98 V alone gives 1.0154. The core's switching stages peaked at 1.970 V (1.0105) in the shortened stress deck described below. The worst pairs were thin-oxide devices whose terminals span vdd and vss at once: the kit buffers, whose inputs the logic held at vdd, and the input inverters of the trim level shifters, whose inputs are the trim pins. This entry first concluded that no circuit inside the core could take such a device below 1.98 V, because its input comes from outside at vdd. That was wrong. The logic is inside the macro, so it can run from a rail that the macro regulates, and the pins can enter through thick-oxide devices, whose rating is 5.5 V. The analysis only considered rails derived from vdd by a drop, and a drop that holds 1.98 V down to about 1.87 V at full code leaves far too little at 1.62 V.

Three attempts were run on the stress deck cut to 20 ns at code 31, trim 15 and 3.6 V, at fast_cold for the ratio and at slow_hot (2.7 V) for power. The design with the 25 ohm rail gives 14.21 dBm in that deck at slow_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst thin-oxide peak at fast_cold
     - Cost
   * - Core rail of about 45 ohm
     - 1.927 V (0.988) in the limiter and array, the row still 1.0154 or more at the buffers' inputs and the level shifters
     - 14.01 dBm at slow_hot, 0.20 dB lower
   * - The 45 ohm rail, with two thick-oxide inverters in place of each kit buffer
     - 0.988 in the core but for the trim level shifters' input inverters, which hold the row at 1.0154
     - The same power loss, and the logic still runs at 1.98 V
   * - The 25 ohm rail with a shunt clamp of three diode-connected nfet_01v8
     - Unchanged, 1.970 V (1.0105) in the core, since the clamp drew no current at the rail's 1.919 V
     - None, and no gain. A clamp with a lower knee was not run

The fix is a regulated rail. A regulator (``cells/rail_regulator.spice``, The regulated rail) holds vdd_core at 1.858 V above its mode change near vdd 1.87 V and follows vdd below it. The limiter's gain stages, the array, the bit drivers and the logic run from it. The pins reach the logic through thick-oxide receivers (``cells/pin_receiver.spice``), the trim level shifters' input inverters are thick-oxide devices on vdd, and the benches drive the held thermometer inputs and the logic's outputs at the rail's level. The limiter's self-biased input stage stays on vdd, where its duty is set. The locked stress row then reads 0.982 at fast_cold, 0.939 at typical, 0.857 at slow_cold and 0.939 at slow_hot (``signoff sim signoff/gaydpa.toml stress`` at each corner on the extracted array, with the regulator's second cut, the vg2 buffer and the carrier guard in place), and its worst device at fast_cold is the limiter's input pfet at 1.916 V from drain to source. Full-code power at slow_hot went from 13.91 to 13.98 dBm (fullcode, the same circuit).

Start-up run too short to judge
-------------------------------

With the beta-multiplier feed, vg2 at slow_cold came within 1% at about 9.5 us but still moved by more than a tenth of that in the last microsecond of the 12 us bias transient, so the start-up bench gave no figure. The transient now runs to 20 us, which is long enough for the final value to be known, and the bench read 9.50 us at slow_cold on the extracted array against the 10 us limit. The buffer that now drives vg2 (below) took it to 0.34 us.

The staircase outgrew its time-out
----------------------------------

The extracted array splits every transistor into its fingers, and the first drawing's dummies added 476 tied-off devices, so the codes bench at fast_cold ran past signoff's 30 minute time-out twice. The dummies lost their transistors (above), and the staircase, which still takes 30 to 36 minutes of one core on a loaded machine, has a time-out of 60 minutes. The time-out is not a limit of the specification. The staircase itself was not shortened.

Faults that the extracted array hid
-----------------------------------

The swapped-stack fault patches the unit cell's schematic, and the stress rows caught it while the benches simulated that schematic. Once every bench simulated the extracted array, the patch changed nothing that a bench saw, and the first clean-clone run failed on the fault. It now belongs to the drawn array's configuration, where LVS catches the schematic that no longer matches the drawing.

The first layout fault drew the drain's met5 stripes as wide as the pitch (0.95 pF more on the drain). At slow_hot the trim moved from code 8 to 12 and made up the power (13.56 dBm), and the efficiency stayed at 31.0%, so no row caught it. A met5 plane over the whole array (1.3 pF more) moved the trim to 13 and gave 13.29 dBm at 27.9% efficiency, which the efficiency row catches. Note that the trim hides a detuned match from every power row, so a layout change near the drain must be judged by its efficiency.

The trim's line misses below its probes
---------------------------------------

The 100-sample trim run was first made on the array's schematic, which carries no wiring. Without the 0.6 pF of drain wiring every sample landed at trim 0 to 2, below the probe at code 4, and the straight line through the probes put code 0 about 0.6 dB higher than it measured (15.34 dBm against a prediction of 15.98 dBm). On the extracted array the ff pick is 3, one code below the probe, where the same bend costs less (15.97 dBm after trim at ff, 25 C and 3.3 V). The reference's rise with the beta-multiplier feed moved the picks down. The ladder that now stops at 0.90 of ref (above) puts the picks at 5 (ff), 10 (ss) and 8 (typical) in the clean-clone CI run, and at 5 to 9 over 100 mismatch samples at typical (trim_mismatch_100, with the buffer chain that the RC delay later replaced), between the probes.

CI ran 47 minutes against its 30
--------------------------------

The clean-clone ``.ci/run`` with the extracted array took 47 min 9 s, and the codes bench's 32-code staircase, 30 to 36 minutes a corner on a loaded machine, was its critical path. Two causes: the power benches stepped at most 10 ps, and the five kit delay buffers on each odd bit (above) added 600 transistors to every deck of the whole macro. The power benches now step at most 20 ps (the ``tran`` lines of their decks in ``benches/``; a typical fullcode deck moved 0.011 dB against 10 ps), the stress benches keep 10 ps since they read peaks, and the RC delay replaced the buffers. The next clean-clone run took 26 min 39 s, the staircase 14 to 20 minutes a corner, with the same staircase of 32 codes held one clock period each.

The model's first cut missed the drain's harmonics
--------------------------------------------------

The first real-number model drove unit cells in a fixture with a sinusoidal drain of chosen amplitude, phase and dc level, fitted each cell's fundamental current as linear in the drain phasor and its conjugate, and solved the drain node against the match's impedance at 900 MHz. At typical and the pick it gave 15.63 dBm at full code against 16.14 dBm from the transistors (a scratch 30 ns deck of the whole macro at trim 8 with the extracted array, not kept), with the drain's dc current right to 0.2 mA. The transistors' drain carries a second harmonic of 0.27 V and a third of 0.44 V on its fundamental of 2.86 V, which flattens the drain's trough, and the sinusoidal fixture shorted them. The model now integrates the drain node, the shunt inductor with its loss, the series capacitor and the load in time over the carrier cycle, with each cell's current taken from a table against carrier phase and drain voltage, from unit cells whose drains a fixture holds at 12 dc levels. That gave 16.22 dBm and harmonics within 0.03 V of the transistors' at the same point (model, from a scratch Python copy of its equations).

The schematic cell switched 14 degrees early
--------------------------------------------

The first fixture repeated the unit cell's schematic, whose gate switched 13.6 degrees of the carrier earlier than a site of the extracted array (scratch decks at typical), because the drawing adds about 1 fF from the switch's gate to vg2 and to the core rail. The fixture now repeats one site cut from the flat extracted array (``gaydpa/extracted.py``: its devices and every capacitance that touches its own nets, other sites' nets taken to vss), loads each limiter with 32 such sites, and adds the carrier's wiring that the sites leave out (228 fF at typical). The model's phase at full code then came within 2.5 degrees of the transistors'.

The fixture's limiter had not settled
-------------------------------------

At slow_cold the model read 0.375 dB high at code 31 against the staircase (0.04 dB at code 16). The fixture's switch gates had a duty of 60.9% against 54.9% in the whole macro, because its limiter began from the operating point without a carrier, and the self-biased input stage's rectified swing moves its bias over some tens of nanoseconds (a limiter alone went from a carrier duty of 40.0% at 10 ns to 33.7% at 100 ns at slow_cold). The staircase, 750 ns long, sees it settled. Loading the core rail as full code does (31 sites switching) moved the result by only 0.06 dB, and driving the bits from a kit buffer on the bits' rail by nothing. The model bench now settles a limiter for 100 ns, loaded by 32 sites of the extracted array with their bits low, and starts each fixture group's limiter from that bias (an ``.ic`` on its input stage's gate), and the rail's tables at 12 and 31 switching sites stay. The first settling deck loaded the limiter with a lumped 0.6 pF, which is not its next stage, and gave a bias 0.11 mV from that of the 32 sites at typical (decks run by hand), so the figures below stand. In a scratch run of the model's benches against the staircase of a ``signoff sim`` run of the codes bench at slow_cold (commit 708a67d), the worst difference over codes 8 to 31 then fell to 0.134 dB. The clean-clone CI run of commit a3cd162 gives 0.100 dB at typical, 0.185 dB at slow_cold, 0.041 dB at slow_hot and 0.188 dB at fast_cold.

EVM floor of the pulse-shaping filters
--------------------------------------

The first EVM of the model read 2.10% at typical after predistortion. A clean 16-QAM signal through the same transmit and receive filters, with no model between them, read 2.2%: root-raised-cosine filters cut at 8 symbols leave that much intersymbol interference. At 32 symbols a clean signal reads 0.22%, and the filters now span 32 symbols.

The limiter's settling check failed a settled bias
--------------------------------------------------

The review of the model (M8) replaced the check that two means of the limiter's bias 50 ns apart agree within 2 mV, which a slow drift passed, with an exponential through three means that gives the drift still to come. Its first version failed the recorded run model_records at typical on a bias that read 0.8644 V at all three looks: steps of a few microvolts of opposite sign gave a negative ratio, which it took for a drift that does not shrink. The check (``gaydpa.model.drift_left``) now takes a last step under 0.1 mV as settled, with pytest cases of a settled value, an exponential and growing steps.

Benches after the move into decks
---------------------------------

When the benches moved into plain decks, ``benches/macro.py`` lost the function that wrote a full-code deck, and the trim curve bench, written at the same time on the older ``macro.py``, would have failed at its first run. It now calls the trim probe of the decks (``trim.sp``), the same circuit at 25 C, 1.8 V and 3.3 V. The recorded run trim_curve was made before the move, with the same circuit.

The regulated rail
------------------

The regulator's pass device is a pfet_g5v0d10v5 of 3200 by 0.5 um from vdd to vdd_core. A pnp bandgap from vpa (1 and 8 emitters of the kit's 3.4 um pnp, with an amplifier that holds the two core drains equal) gives 1.2200 to 1.2251 V over the kit's process, resistor and capacitor corners, -40 to 85 C and vpa 2.7 to 3.6 V, and a divider of 23 units in 35 sets the rail to 1.858 V from it. A comparator between ref and a divider of vdd (13 units in 20, and 14 in 21 in the high mode) selects the mode. The high mode is taken as vdd rises past 1.860 to 1.870 V and left as it falls below 1.813 to 1.823 V (next entry). In the high mode a slow integrator sets the dc point against the reference and a proportional stage with a gain near 4 drives the pass gate through a thick-oxide follower. In the low mode a pfet_01v8 of 20000 by 0.15 um joins the pass device, its gate on the same drive, and a fast integrator holds the rail 0.2% below vdd, so that the rail's source is about an ohm and a code step settles without help from the loop. The thin-oxide device's gate is held at vdd in the high mode, where it would see the whole of 1.98 V when on. In the low mode it sees at most the rising change, 1.870 V. A bleeder of about 1 mA loads the rail at all times and a second one is switched in in the low mode, so a step to full code is a smaller share of the rail's current. About 320 pF decouple the rail, in 40 sites of a 30 by 30 um MIM over a thin-oxide MOS capacitor, 36,000 um2. The bench rail_loop opens the loop at the regulator's sense input and takes the worse margin of the circuits at rest and of a 625 ohm full-code load, the lowest of the four corners' measured loads.

``signoff sim signoff/gaydpa.toml rail_loop`` at the four corners gives 85.3, 58.0, 86.4 and 58.3 degrees at typical, slow_cold, slow_hot and fast_cold, crossing at 0.9 to 3.1 MHz below the threshold and at 17.5 to 28.9 MHz above it. In copies of ``benches/rail_steps.sp`` (code steps from 0 to 31 and back with the carrier running, trim at the pick, with the header and extracted cells of a ``signoff sim`` fullcode run of each corner, before the limiter's stack fix below) the rail is within 3.7 mV of its final value 10 ns after each step at typical and slow_hot, 6.6 mV at slow_cold (within 5 mV after 35.5 ns), and 34.4 mV at fast_cold, where it settles over about 90 ns and peaks at 1.886 V on the step down, with a mean of 1.851 V at code 31. Full-code power at slow_hot is 13.98 dBm and idd18 at typical 5.83 mA against the 6 mA row, of which about 2.1 mA is the two bleeders.

Failures met on the way, in scratch decks of the core with the extracted array:

- A single amplifier with series RC compensation needed tens of pF to place its zero low enough at the light load. It was split into the slow integrator and the fast proportional stage.
- A replica amplifier in the first loop deck shared ref and the tracking divider with the real one and formed a hidden second loop, so the deck's loop gain was false. The replica went, ref and the tracking tap got their own filter capacitors, and the loop is opened at the sense input.
- Full-code power at slow_hot fell 0.53 dB, to 13.38 dBm, while the pass device in its linear region needed its gate to swing 0.3 V as the load came on, and the rail sagged 125 mV through the measurement window. A mode switch with more gain at low vdd, a 0.98 share of vdd, the 3200 um pass device and the first bleeder brought it back to 13.916 dBm.
- Parallel input devices that chose the lower of the reference and the tracking tap pulled the rail 30 to 50 mV low at fast_cold, and two wired integrators were softer still. The comparator-switched mode replaced them.
- The bandgap stalled near 0.97 V for about 2 us at start-up with the amplifier's gate load on its mirror. A Miller capacitor from the amplifier's output to the mirror's gate cured it.
- With the 0.98 share the rail settled over microseconds after a load step. At slow_cold the fullcode deck read 1.544 V at 10 ns, 1.554 V at 40 ns and 1.565 V at 300 ns against 1.588 V, and the model's cell fixture, which runs 10 ns from rest, saw the switch gates' duty follow the rail (0.39 at 1.536 V, 0.46 at 1.554 V), so the model read 0.906 dB below the staircase at slow_cold against the model agreement row's 0.3 dB. The thin-oxide device, the 0.998 share, the fast integrator and the second bleeder replaced the low mode's proportional stage, and the codes bench at slow_cold now reads 0.276 dB.
- The pass gate pulled to vss below the threshold, with no loop, settled the rail in 4 to 7 ns, but left rail_loop without a crossing at three corners.
- A share of 0.995 with a 6000 um thin-oxide device and the first integrator let the rail drift for microseconds after the carrier started, a 20 mV step at slow_cold within 5 mV only after 88 ns.
- A proportional-integral stage above the threshold (an RC zero in place of the load resistor, no slow integrator) gave 44.6 to 80.7 degrees at fast_cold but a slower step (52 ns), 1.900 V on the step down and a set point 13 mV high, and was dropped.

The step at fast_cold is the loop's own limit, since the pass device drops 122 mV there and is about 40 ohm to a step before the loop acts. The model agreement at fast_cold is judged by the codes bench.

Start-up at fast_cold is not within rating. With vdd and vpa ramped together in 1 us the bandgap overshoots to about 1.59 V while vpa rises, the comparator then takes the low mode at vdd 1.98 V, and vdd_core follows vdd to 1.979 V for about 210 ns above the 1.95 V rating (startup bench at commit 7fef832, peak of vdd_core in its bias transient; 176 ns in a scratch copy of the same deck with the regulator before its mode hysteresis, whose weaker default pull-up lets the low mode last a little longer; the regulator before the thin-oxide device reached 1.877 V in the same deck, because its low-mode loop was slow). Three attempts failed, and the case stays in ``signoff/pending``:

- The low mode held off until the bias is up (a weak pull-up and 0.8 pF on the mode node). The thin-oxide device stayed off, but the high mode's set point followed the overshooting reference and the rail reached 1.975 V.
- A soft start of about 0.5 us between the bandgap and its users (a res_high_po of 0.35 by 300 um and a 30 by 30 um MIM). The rail peaked at 1.855 V at fast_cold, but at slow_cold the reference rings at start-up (1.25 V, then 0.88 V), the rail rose with the filtered reference to only 1.09 V by 1.2 us, and the start-up bench's carrier run, which ends 0.2 us after the ramp, saw no toggling at any corner.
- The same with about 0.25 us (150 um). fast_cold held (1.855 V, settled 0.88 us after the ramp), slow_cold failed as before.

A bandgap whose amplifier follows the ramp without overshoot, or a start-up run of the carrier long enough for a slower soft start, would close it. A scratch copy of the start-up deck at slow_cold with 5 ns steps also shows the rail dipping to 1.37 V at 1.3 us while the reference rings, and settling within 1% at 1.77 us from the start of the ramp, later than the bench's 0.74 us from its 20 ns steps.

The rail's mode changed back and forth near its threshold
---------------------------------------------------------

With vdd held near the mode change, the regulator's comparator flipped between its two modes every 0.2 to 0.25 us, and vdd_core swung by up to 200 mV. The comparator had no hysteresis, and every change kicks ref. A change switches the integrators' tails and the proportional stage's load, whose sources swing by the whole of vpa under pfets gated by pg, so pg moves by up to 85 mV and the bandgap's output follows it (1.18 to 1.27 V against 1.22 V at rest, regulator alone). ref first moves in favour of the new mode and then swings back against it a few hundred nanoseconds later, which undid the decision. The change also came well below the 1.878 V that the divider sets, at 1.81 V at typical and 1.75 V at fast_cold, because the comparator's default pull-up (a pfet of 0.5 by 20 um, which holds the high mode until the bias is up) drew 1.3 uA at typical and 2.2 uA at fast_cold from a tail of 5.2 to 5.5 uA.

No bench held vdd near the change. The bench rail_mode now does. It runs the core at code 0 with the carrier off, sweeps vdd from 1.62 to 1.98 V and back at 18 mV/us, and then holds vdd for 8 us at each change that the sweep found, approached from its own side. Rows rail_mode_sweep (at most one change each way), rail_mode_hold (no change from 2 us into each hold) and rail_mode_peak (vdd_core at most 1.95 V) judge it at typical and fast_cold. On the regulator before the fix (``signoff sim signoff/gaydpa.toml rail_mode`` at commit 5a43eb2, extracted array, regulator on the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Changes up, down
     - First change up, down
     - Changes while held
     - vdd_core peak to peak while held
   * - typical
     - 3, 5
     - 1.8093 V, 1.8032 V
     - 54
     - 149 mV
   * - fast_cold
     - 3, 5
     - 1.7530 V, 1.7481 V
     - 67
     - 201 mV

The high mode now switches a 21st unit under the mode divider's tap (14 of 21 against 13 of 20) through a 20 um thick-oxide nfet gated by the mode. That moves the comparator's input by 28 mV, about 45 mV of vdd, against the 11 to 15 mV by which ref swings back after a change. The default pull-up is four such pfets in series (about 0.3 uA), and the comparator's tail is twice as wide (about 11 uA), so the rising change sits within 20 mV of 1.878 V at every corner. One unit is the most hysteresis that keeps the falling change above the typical corner's 1.8 V, where an operating point inside the band could take either mode or stall between them. The bench at commit 7fef832 (``signoff sim signoff/gaydpa.toml rail_mode`` at each corner, extracted array, regulator on the schematic) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Change as vdd rises
     - 1.8695 V
     - 1.8689 V
     - 1.8678 V
     - 1.8597 V
   * - Change as vdd falls
     - 1.8230 V
     - 1.8205 V
     - 1.8219 V
     - 1.8131 V
   * - Hysteresis in the sweep
     - 46.5 mV
     - 48.5 mV
     - 45.9 mV
     - 46.6 mV
   * - Changes up, down, and while held
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
   * - vdd_core peak to peak while held
     - 0.91 mV
     - 0.11 mV
     - 1.03 mV
     - 0.52 mV
   * - Highest vdd_core in the sweep
     - 1.8682 V
     - 1.8637 V
     - 1.8718 V
     - 1.8583 V
   * - Low mode's drop below vdd at 1.62 V
     - 0.45%
     - 0.53%
     - 0.31%
     - 0.56%
   * - Low mode's drop in the 0.5 us before the rising change
     - 0.27%
     - 0.35%
     - 0.16%
     - 0.38%
   * - CPU time of the bench
     - 2 min 22 s
     - 1 min 56 s
     - 1 min 56 s
     - 3 min 1 s

The changes in the sweep lag the static ones by a few mV. In scratch decks of the regulator alone (with the core's decoupling, the bits' filter and 1.2 kohm), vdd held at either change with 40 mV peak to peak of ripple at 1 and 3 MHz, or 60 mV at 1 MHz, gave no further change at typical and fast_cold, and a sweep at 18 mV/us with 40 mV peak to peak at 1 MHz changed the mode once each way. Between the two changes the high mode runs in the pass device's dropout, and at code 0 vdd_core lies 0.29 to 0.34% below vdd in the 0.5 us before the falling change (the same runs). Each change still moves the rail once as one loop hands over to the other: in the bench, vdd_core dips 61 to 157 mV about 100 ns after the change into the high mode and 36 to 65 mV at the change into the low mode. rail_loop reads 85.4, 58.0, 86.4 and 58.2 degrees at typical, slow_cold, slow_hot and fast_cold, and startup 0.74 us at slow_cold and 0.42 us at fast_cold (``signoff sim`` at commit 7fef832).

Three attempts failed, in scratch decks of the regulator alone unless stated:

- A low-pass of about 0.4 us (a res_high_po of 0.35 by 200 um and a 30 by 30 um MIM) between ref and the comparator, with the same hysteresis. The comparator then saw 2 to 4 mV of the kick, and rail_mode passed at the four corners, but the start-up bench failed at slow_cold (``signoff sim signoff/gaydpa.toml startup`` on a working copy), where the limiter stopped toggling 0.16 us into its carrier run. With ref direct, the bandgap's overshoot to 1.27 V during the ramp puts the regulator in the low mode at 0.86 us. The filtered copy missed it, so the regulator stayed in the high mode until 3.3 us while ref rang between 0.91 and 1.10 V, and the rail fell to 1.32 V. A filter of a quarter of that failed in the same way, and one bypassed by an nfet in the high mode took the low mode at 1.0 us but fell back to the high mode from 1.8 to 4.0 us (scratch copies of the start-up deck at slow_cold).
- One and a half units of hysteresis (a 6 um resistor) with a filter of half that resistance. The sweep gave 70 mV, but the falling change came at 1.80 V at typical.
- The tails' switches moved below their pg-gated current sources, so that no source under pg swings. pg's kick fell from 70 to 26 mV, but the rail dipped 220 mV at the change into the high mode, and the mode changed back at once at typical and fast_cold.

vg2 from a buffer
-----------------

vg2 hung from a ladder tap of up to 25.7 kohm with 61 pF. When the carrier started, the cascodes' gate charge pulled it 11 to 14 mV down, and it recovered with a time constant of about 1.4 us, so the 20 ns trim probes read low and start-up at slow_cold took 9.53 us. Its carrier ripple, 42 to 71 mV peak to peak, is a different matter: the cascodes' gate charge at 900 MHz (through the gate-drain capacitance from a drain that swings about 7 V and the gate-source capacitance from a source that swings about 1 V) is shared with the decoupling, whose impedance is 2.9 ohm there, so no buffer of realistic bandwidth lowers it. A buffer alone with the 61 pF left the ripple at 71.3 mV at fast_cold.

The tree now drives only a gate. A thick-oxide nfet pair compares the tap with vg2 into a pfet mirror, with about 300 kohm across the mirror to hold the first stage's gain near 15, so that the pole at the pass gate stays above the loop's crossing, and a common-source pfet of 40 um from vpa with a sink of eight times the multiplier's diode drives vg2 (``vg2_buffer`` in ``cells/cascode_bias.spice``). A follower from vpa would leave no headroom for the 2.13 V that vg2 reaches with vpa at 2.7 V. The decoupling's own capacitance sets the loop's dominant pole. 24 stacks of a 30 by 30 um MIM over a thick-oxide MOS capacitor (2 um channels, since longer ones lose their capacitance at 900 MHz) add about 78 pF beside the array's 48 pF, behind 0.5 ohm for the route. The bank takes about 23,400 um2, about 44% of the array's area.

- The first buffer, with a 50 kohm gain resistor and a 12 um pass device, crossed at 1.7 to 3 MHz, a time constant near 70 ns, too slow for the trim probes. The gain resistor went to 300 kohm, the pass device to 40 um and the sink to eight times the diode.
- The ripple depends on the route. At 0.5 ohm it was 36.1 mV at fast_cold, at 2 ohm 43.2 mV (scratch runs with 23 stacks).
- The probes now settle, so every pick moved down one code (8 to 7 at tt, 10 to 9 at ss, 5 to 4 at ff), as settled probes predicted.
- Lower ripple raises the thick-oxide stress a little. The ripple is in phase with the drain, so at a drain peak vg2 used to rise with it and take some of the gate to drain. At fast_cold, stress_steps' thick-oxide figure went from 0.988 to 0.993 and the stress bench's from 0.964 to 0.969 with 24 stacks (35.1 mV of ripple), 0.992 and 0.968 with 18 stacks (40.9 mV, over the 40 mV row), and 0.985 and 0.963 with the buffer and the old 61 pF (71.3 mV). The 24 stacks were kept for the ripple row.

The trim deck at typical at 20 ns against the same deck run to 1 us read 15.7339 against 15.7472 dBm at trim 4 and 16.4383 against 16.4431 dBm at trim 11, within 0.013 dB, and both pairs pick 7. The bias draws 180 uA from vpa at typical against 82 uA before, and up to 303 uA at ss, 85 C, 2.7 V with resistors low.

Two via1 cuts carried a cell's current
--------------------------------------

The switch's drain bar reached the met2 riser to the cascode's sources through two via1 cuts, and each of the cascode's source rows through two more. At ff, -40 C, vdd 1.98 V, vpa 3.6 V and trim 15, the highest bias inside the specification, a 30 ns stress deck without the carrier gap gave 37.5 mA mean and 79.3 mA peak for the 31 cells, 1.21 mA mean a cell against the 0.58 mA that two cuts carry at 90 C. The bar is now 1.3 um tall with eight cuts, the riser 1.45 um wide and every source row has four cuts. The layout script counts the cuts that it drew on each segment of the path, from the drain stack down to the vss stack, and asserts each via and metal against the kit's average rating and each metal's peak against its rms rating, with the segment's share of the cell's current.

The vdd rails were fed from one end
-----------------------------------

Each row's vdd was a 0.5 um met1 rail of about 66 ohm, fed only from the left spine, so the far sites dipped about 88 mV more than the near ones at each switching edge at typical. The rails are now 2 um wide, in met1 that the cells leave free above their own rail, and both spines are 2 um wide and joined by a 4 um met3 strap above the array. With the array's vdd current at typical, code 31 and trim 8 (2.02 mA mean and a 14.5 mA peak at the switching edges for 31 sites), the layout script computes 3.5 mV mean and 25.3 mV at the edge to the farthest site at the high corner, against 132.9 mV at the edge for the old rail by the same computation.

A bit falling with the carrier low left the NAND's inner node below vss
-----------------------------------------------------------------------

Each cell's NAND stacks the carrier's nfet over the bit's. When a bit falls while the carrier is low, both nfets are off, and the bit's edge couples the node between them (nand_mid) below vss through the lower device's gate-drain overlap, to about -0.24 V at fast_cold, while the output sits at the rail. The carrier's nfet then sees 2.05 V from drain to source until the next carrier high restores the node. A scratch copy of the stress_steps deck at fast_cold and trim 15 read 2.049 V at site 2 on the step from 31 to 0, and in the stress bench's carrier gap, where the guard forces every bit low with the carrier stopped, the array set the all-device figure to 1.078 at fast_cold and 1.008 at typical. No row rated it, since the locked stress row holds the code at 31 and the code-step rows rate the thick-oxide devices and the switches.

Three attempts failed:

- The NAND's order swapped, the bit's device at the output and the carrier's at vss. Every cell whose bit is low (the spare always, and every cell above the code) then strands nand_mid at -0.22 V on every falling carrier edge, and the locked stress row read 1.046 at fast_cold at code 31.
- A diode-connected nfet from the output to nand_mid. With the bit high and the carrier low it forms a static path from the pull-ups through the bit's device, pulls the output off the rail and lengthens the switch's gate pulse, and the drain peaked at 7.54 V (thick-oxide ratio 1.030 at fast_cold).
- A pfet from the rail to nand_mid with its gate on the bit, alone. When the bit rises with the carrier high, the clamp's channel charge lifts nand_mid to 1.985 V, 1.018 of the rating across the bit's device.

The cell now has that clamp (pfet_01v8, 0.42 by 0.15 um, at the narrowest width because its own gate couples the bit into the node) and an nfet_01v8 MOS capacitor of 2 by 1 um from nand_mid to vss, which takes the clamp's charge and is depleted near vss, so it hardly loads the NAND's normal edges. On the extracted array the code-step deck then reads at most 1.882 V from output to nand_mid, the rail itself, with nand_mid between -0.061 and 1.888 V, and full-code power moved by at most 0.008 dB at the four corners. The clamp sits in a new p diffusion above the NAND's p row on an extension of the B gate, the capacitor to the right of the driver, and a met2 line joins them to a new contact on nand_mid. The dummies keep the new poly and metal with the capacitor's poly tied to vss, since floating poly gave 28 floating nets that the model's site cutter rejects. LVS now matches 412 devices.

The carrier guard
-----------------

The guard has two parts. In the limiter's second gain stage, now a NAND with ``allow``, a pulse cut drops allow once mid1 has stayed low for 0.95 ns at ff and -40 C (1.9 ns at ss and -40 C, where a normal carrier half period at the switch gates is about 0.55 ns), and a late-edge block drops it when mid1 creeps under the trip of its detector without falling under a lower one, which is what a stopping carrier does at vdd 1.98 V, where the input stage rests within a few tens of millivolts of the first gain stage's trip. A carrier-loss flag (``cells/carrier_guard.spice``) drops both enables of the bits' and gates about 2 ns after the last carrier pulse, and when the carrier returns it raises the even bits' enable about 1.5 ns after the first pulse and the odd bits' 1.4 ns later (ff, -40 C), so the sites start over two carrier cycles as on a code step.

The stress bench stops the carrier for 20 ns at code 31 and trim 15 at 3.6 V and rates the whole run, stop and return. At the four corners it reads 0.948 at most for the thick-oxide devices (row stress_carrier_gap, fast_cold) and 0.989 at most for every device (row stress_carrier_gap_all, fast_cold), against 1.279 before the guard. The recorded runs carrier_gap_2ns, carrier_gap_20ns and carrier_gap_1us (``make sweeps``, fast_cold) read 0.956, 0.948 and 0.948 for the thick-oxide devices and 0.984, 0.989 and 0.982 for every device.

The guard costs little in normal operation. A scratch copy of the fullcode run at slow_hot and trim 8 with the limiter from before the guard gives 13.980 dBm and 37.7% against 13.982 dBm and 37.6% with it, and at slow_cold 14.967 dBm against 14.918 dBm.

Failures met on the way, in scratch copies of the stress deck at fast_cold with the extracted array:

- A pulse cut alone, as first planned, read worse than no guard (1.336), because the creeping input gave one late pulse after the cut had reset. The late-edge block was added for it.
- A weak device holding mid1 low cut the duty at the switch gates, and the cut was moved to allow.
- The block's latch and the timer raced when the carrier returned, and a sliver of about 77 ps reached the H-tree. The latch now clears only on a full fall of mid1.
- The NAND's series device moved the duty more at ff than at tt when narrow, so it is 32 um under the 4 um input device.
- The edges of mid1 kicked the guard's small nodes up to 0.2 V past the rails, and each now has a MOS capacitor. The block node's is 5 um wide, since the return of the carrier lifted it over the rail at 1 and 3 um (1.953 V at 3 um after a stop at 90 degrees).
- The pfet that tied the NAND's inner node (stack) to mid2 while allow was low left it at the rail through a gap, and allow's rise at the return lifted it past the rail, so the NAND's upper nfet saw 2.079 V from source to bulk at fast_cold (1.066 for every device in the gap). An nfet of 2 um gated by ``below`` now holds stack at vss whenever mid1 is low, the state through a gap, and stack stays between -0.064 and 1.154 V.

A stop within 10 ps in the carrier's high half is not yet held. At fast_cold, 3.6 V and trim 15, such a stop at 45, 90, 135 and 180 degrees leaves the limiter's input stalled at its self-bias of about 0.88 V, a few tens of millivolts above the first gain stage's trip, so mid1 falls slowly, the pulse runs 0.88 to 0.95 ns against a normal 0.52 ns before the cut ends it, the drain rings to 8.9 to 9.1 V and the worst thick-oxide device reads 1.271, 1.309, 1.294 and 1.313. Stops at 0, 225, 270 and 315 degrees read 0.948 to 0.956, and 2 ns envelope ramps at 45 and 90 degrees read 0.986 and 0.969 (scratch copies of the stress deck with the current limiter, before the regulator's second cut). A stuck pulse only about 35 ps longer than normal already rates about 1.0. Three attempts failed, and the case stays in ``signoff/pending``:

- A stall detector feeding the existing cut. The path through allow, the 32 um device, mid2 and the driver takes about 300 ps, so nothing was gained.
- An nfet that pulls mid1 low while the input is past its trip and mid1 is still high. The best variant read 1.031 at 180 degrees, but it fired in every normal cycle (pulses of 480 ps), kicked its own node to 1.995 V, and one variant stopped the carrier at slow_cold.
- Detectors on the input's level with a delay chain. At ff and -40 C the nfet threshold sits too close to the 0.88 V stall, so they tripped too slowly (1.20 to 1.34) or cut normal pulses to 120 to 210 ps. An nfet_01v8_lvt detector read 1.043 at 135 degrees and 1.124 at 180 with normal pulses unchanged, but overstressed its own node (2.03 V) and ran only at fast_cold.

A cut whose delay is locked to the carrier's own half period would be the next step.

A recovered singular matrix failed two mismatch samples
-------------------------------------------------------

The first clean-clone CI run of the current circuit failed the trim_mismatch row: 2 of its 20 samples gave no value. In both, ngspice reported a singular matrix at a pnp's internal emitter node in the rail's bandgap at its first attempt at the operating point, then completed gmin stepping and ran the whole transient, but the benches failed every run whose log held the words singular matrix. The benches now fail a singular matrix only when no gmin or source stepping completes after it (``ngspice_errors`` in ``benches/macro.py``, with tests on logs of each case), and every other error line still fails a run. The second CI run passed with the 20 samples at 16.03 to 16.13 dBm after trim.

Codes taken a clock period early
--------------------------------

A code from a register in the parent changes a clk-to-q delay after the clk pin's edge, which the datasheet's window (0 to 0.4 of the period after the edge) allows, and the macro took such a code at that same edge. The clk pin's receiver, an output inverter of 1 by 0.15 um, drove the clock of all 36 flops, so the flops' clock came 0.39 ns (fast_cold) to 0.54 ns (slow_cold) after the pin, while a code bit passed its own receiver in 0.11 to 0.28 ns (a scratch deck of the receivers and the synthesised logic on transistors, on an ideal rail). The flow's constraints counted from the logic's clock port with no receiver, so its hold slack of 0.228 ns said nothing about the pins, and the function and codes benches present each code half a period before the edge that takes it. The first version of the bench pin_timing (15 codes, rst_n and the even codes changing with the clk pin's edge and the odd codes 0.4 of a period after it) read 9 codes at the wrong edge at fast_cold, the release of rst_n among them, and the present bench reads 5 with those receivers, whose devices it rates at 1.038 (a scratch copy of the configuration with the former receivers).

The clk pin now has a receiver of its own (``cells/clock_receiver.spice``), two thick-oxide inverters whose second (16 by 0.5 um and 8 by 0.5 um) drives the 36 flops in 0.37 ns (fast_cold) to 0.71 ns (slow_cold) from the pin. The code and rst_n receivers hold their input back by about 7 kohm of res_high_po and a MIM of 5 by 5 um ahead of a Schmitt trigger of thick-oxide devices, 1.45 to 5.86 ns over the same corners (rst_n, which drives every flop's reset, is the slowest), so the hold margin at the flops is 1.07 ns at fast_cold and 2.82 ns at slow_cold (pin_timing, schematic receivers and the synthesised logic on transistors on the regulated rail). The bench, now 7 codes that move every bit both ways at both ends of the window, reads 0 at fast_cold and slow_cold, and it rates every device of the receivers at 0.37 of its rating at fast_cold (project row pin_receiver_stress). The Schmitt trigger keeps rail noise on the slow ramp from pulsing rst_n, and its thick-oxide devices keep the pin's edge, which couples past the rails into the input inverter's output, away from thin-oxide gates.

Two attempts failed on the way:

- The clk receiver with a thin-oxide output inverter of 4 by 0.15 um and 2 by 0.15 um (0.175 to 0.295 ns), and code receivers with two thin-oxide inverters of 1.5 um long channels (1.15 to 3.50 ns), met the timing at both corners. But the long channels' gate capacitance coupled each inverter's edge back into the one before it, and at fast_cold the bench rated a code receiver's output pfet at 1.176 (2.293 V from drain to gate, its gate kicked to -0.44 V) and the clk receiver's output nfet at 1.028. Channels of 1 um had given a margin of only 0.54 ns at fast_cold in a scratch deck, and 2 um held a code back by up to 4.75 ns at slow_cold.
- A thin-oxide Schmitt trigger behind the RC delay kept the thin devices within 1.0 only narrowly (0.995 to 1.000 at fast_cold in a scratch deck), since its feedback devices span the whole rail.

The flow's constraints now describe the logic at the macro's pins: the clock receiver's delay is the clock's source latency and the code receivers' delays are inside the inputs' delays, which count from the pin. ``flow/run.sh`` then gives 8.01 ns of setup slack (slow) and 0.359 ns of hold slack (fast), the latter between two of the logic's own flops. Sign-off times each corner with its own receivers. With the receivers' earliest input and latest clock of both corners together, the slow corner read -0.18 ns of removal slack on rst_n, a case that no die meets.

The core rail rose in a carrier gap
-----------------------------------

In a carrier gap the cells and the limiter stop drawing about 2.9 mA from vdd_core (5.15 mA from vdd at code 31 with the carrier running against 2.2 mA at rest, fast_cold, trim 15). The regulator's high mode answers a load drop through its proportional stage alone at first, so the rail rose by about 50 mV within 10 ns of the stop and was still high when the carrier returned. The stress bench does not show the full rise, because its gap starts 20 ns after the carrier starts, while the rail is still recovering from the carrier's start.

The bench stress_settled stops the carrier for 20 ns at code 31 and trim 15, starting 100 ns after the carrier starts, and rates every device from two windows of ten carrier cycles before the gap to 15 ns after the return, at fast_cold and 3.6 V. It prints the change of the rail's mean between those two windows (at most 2 mV), which shows that the fast part of the rail's answer to the carrier's start is over. The slow integrator still moves the rail toward its set point, from 1.8437 V at 100 ns to 1.8491 V at 200 ns in a scratch copy of the stress deck at fast_cold without the gap, run to 220 ns, so a gap microseconds after the start would begin a few millivolts higher. That case is now the bench stress_gap_late (A gap early in a transmission met no rail load, below). The bench takes 409 to 538 s of one core at fast_cold on a busy machine.

On the circuit before the rail load (``signoff sim`` of the bench at fast_cold, the 100 ns gap at commit f563d17 and the 60 ns gap at commit a4e7010, the same circuit, extracted array):

.. list-table::
   :header-rows: 1

   * - Gap start
     - Rail before the gap
     - Highest rail from the gap on
     - Drift over ten cycles
     - Every device
   * - 100 ns
     - 1.8426 V
     - 1.8917 V
     - 1.24 mV
     - 0.9968 (the limiter's output stage, 1.944 V from gate to source at the return)
   * - 60 ns (GAYDPA_GAP_START=60e-9)
     - 1.8362 V
     - 1.8874 V
     - 3.27 mV
     - 0.9944 (the same stage, 1.939 V)

Both runs kept within the rating, by 0.3 and 0.6%, and the cells' NANDs came next at 1.923 V. How close a device comes depends on the carrier's phase when each half of the sites starts, and a NAND output overshoots the rail by 40 to 105 mV as its bit rises, so the rail's 50 mV took most of the margin.

Two attempts at the cause, a load on the rail that the carrier guard switches in while the carrier is missing, both failed:

- Half of the load was switched by a pfet of 10 um on each enable. Its gate slowed enable_late by about 0.2 ns, the late sites then started at another phase of the carrier, and a late NAND's output overshot the rail by 105 mV as its bit rose. stress_settled read 1.0033 (site 29's driver, 1.956 V from gate to drain, 4.8 ns after the return) with the rail at only 1.851 V.
- An nfet_01v8 of 10 um and a res_high_po of 5.73 by 8.5 um, the switch's gate on a small inverter from enable_early, so that the enables kept their timing (commit 9b8dad4). It drew 3.51 mA at fast_cold and 2.77 mA at typical whenever the carrier was missing, idle included (operating points of the stress deck at code 31 with the carrier at rest, 5.748 against 2.235 mA and 5.649 against 2.877 mA from vdd). The rail then rose only in the 2 ns before the guard finds the carrier missing, and every row that was run held but one (table below). In the stress_steps deck at fast_cold and trim 3, whose operating point fails and falls back to ngspice's transient one with or without the load, the fallback now left every site's switch drain floating at 4.06 V until the first step, and row stress_steps_switch read 2.110 against 0.722 for the same deck without the load (scratch copy of that run's deck with the guard of commit a4e7010). The load was taken out again (commit 5b0829b).

Figures with the second load, from ``signoff sim signoff/gaydpa.toml`` of each bench (commit 9b8dad4, extracted array, the guard and the other blocks on the schematic). The figures before it come from runs at commit a4e7010 for stress_settled, stress at fast_cold and the switch drains of the code-step deck (a scratch copy of its run at trim 3), from the startup bench at commit 7fef832, for the locked stress row at typical, slow_cold and slow_hot from the runs in Thin-oxide rating against the 1.98 V supply, and from the clean-clone CI run of commit a723822 for the others:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench and corner
     - Before
     - After
   * - Every device through the settled gap
     - stress_settled, fast_cold
     - 0.9968
     - 0.9872 (the limiter's late-edge block at the stop, 1.925 V, the same device and figure as without the load)
   * - Highest rail from the gap on, rail before the gap
     - stress_settled, fast_cold
     - 1.8917 V, 1.8426 V
     - 1.8576 V, 1.8426 V
   * - Every device, code 31 (locked stress row)
     - stress, fast_cold
     - 0.982
     - 0.982
   * - Every device and thick-oxide devices through the stress bench's gap
     - stress, fast_cold
     - 0.989 and 0.948
     - 0.982 and 0.951
   * - Full-code power and efficiency
     - fullcode, slow_hot
     - 13.98 dBm, 37.6%
     - 13.98 dBm, 37.6%
   * - idd18 and full-code power
     - fullcode, typical
     - 5.83 mA, 16.11 dBm
     - 5.83 mA, 16.11 dBm
   * - Start-up, rail's peak
     - startup, fast_cold
     - 1.979 V (1.015) for 210 ns
     - 1.975 V (1.013) for 228 ns
   * - Code steps, thick-oxide devices and switch drains
     - stress_steps, fast_cold
     - 0.971, switches 0.722 at trim 3
     - 0.978, switches 2.110 at trim 3 (the failed operating point)
   * - Locked stress row at typical, slow_cold and slow_hot
     - stress
     - 0.939, 0.857 and 0.939
     - 0.944, 0.857 and 0.939

The third attempt, kept (commit 0351cd5), draws the load only for a while after the carrier goes missing. The guard's rail load (3.2 mA at fast_cold, 2.5 mA at typical, set by a res_high_po of 5.73 by 10 um) hangs from two nfets in series. The upper one follows enable_early through a small inverter, so the load stops at once when the carrier returns and the enables keep their timing (both return edges 44 ps later in the stress deck, 1.419 against 1.420 ns apart). The lower one is gated by a copy of enable_early delayed through 200 um of res_high_po into a 30 by 30 um MIM, so the load fades out over 200 to 300 ns after the stop, by when the loop has taken back its pass current, and draws nothing at rest. Half the load is gone 199 ns after the stop at fast_cold, 223 ns at slow_cold and 238 ns at typical (scratch decks of the guard). The fade is left soft on purpose, since a sharp end stepped the rail up just as the gap did. In a scratch whole-macro deck with a 500 ns gap at fast_cold the rail peaked at 1.8714 V, at the fade, and was back at 1.858 V well before the return.

The stress_settled bench then became CI's rows stress_settled_gap and stress_settled_drift at fast_cold, since replaced by the gap benches from rest (below). ``signoff sim`` of each bench on the circuit before and after the load (the figures before come from runs at commit 15ae864, or from the runs named above for stress_settled and fullcode, extracted array):

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench and corner
     - Before
     - After
   * - Every device through the settled gap
     - stress_settled, fast_cold
     - 0.9968
     - 0.9872 (the limiter's late-edge block, 1.925 V)
   * - Rail before the gap, highest rail from the gap on
     - stress_settled, fast_cold
     - 1.8426 V, 1.8917 V
     - 1.8426 V, 1.8579 V
   * - Every device and thick-oxide devices through the stress bench's gap
     - stress, fast_cold
     - 0.989 and 0.948
     - 0.982 and 0.950
   * - Code steps, thick-oxide devices and switch drains
     - stress_steps, fast_cold
     - 0.974 and 0.847
     - 0.974 and 0.853
   * - Start-up, rail's peak and time above 1.95 V
     - startup, fast_cold
     - 1.9786 V for 207 ns
     - 1.9784 V for 215 ns
   * - Full-code power and idd18
     - fullcode, typical
     - 16.11 dBm, 5.83 mA
     - 16.11 dBm, 5.83 mA
   * - Current from vdd at rest, after 4 us of transient
     - stress deck at rest, fast_cold
     - 2.1323 mA
     - 2.1323 mA

The start-up overshoot, a listed miss, peaks 0.2 mV lower and lasts 8 ns (4%) longer.

The codes bench outran its time-out
-----------------------------------

The clean-clone run of commit 12a2e07 failed at the codes bench at fast_cold, which reached its 60-minute time-out 17 s before the end of its model's 16-QAM run. Its staircase took 47 minutes, against 16 to 19 minutes of one core a corner in the run of a723822. In scratch copies of the codes deck at fast_cold run to 60 ns, the rail's mode hysteresis and the new pin receivers take 23% more Newton iterations at the same time points (26538 against 21608), most of it from the hysteresis, and the rest of the slowdown was the machine's, since the same decks of the earlier circuit ran as slowly. The codes bench's time-out is now 100 minutes and the function bench's 60 minutes.

Copies of the codes deck at typical run to 100 ns (commit 15ae864, header and array of a ``signoff sim`` run, one at a time beside three other runs) took 272 s of user time, 244 s with the pins wired straight to the logic, 303 s with the rail regulator of commit a723822, and 229 s with a 40 ps limit on the time step in place of 20 ps. The receivers therefore cost about 10% at typical and the hysteresis nothing. The 40 ps limit moved the output's power by up to 0.004 dB and its phase by 0.2 degrees over the first codes, and it was not taken for 16%.

The code-step bench's operating point failed at fast_cold
---------------------------------------------------------

The clean-clone run of commit 8237215 failed rows stress_steps_thick (2.257) and stress_steps_switch (7.32) at fast_cold and trim 15. The deck forced the carrier guard and the limiter's late-edge block to their running states with an ``.ic``, and at fast_cold ngspice's gmin and source stepping both failed on it and its transient fallback, which does not apply the ``.ic``, stopped with site 17's switch drain at 13.9 V. That node floats at code 0 between an off switch and its cascode, so no current pulled it back before the first step. In scratch copies of the deck at fast_cold and trim 15, source stepping completed once the limiter's part of the ``.ic`` was left out, and failed with it, with or without a ``.nodeset`` of every node from a converged operating point. Started at rest, the deck converges at trim 15 and falls back at trims 0 and 3 with the switch drains at 1.06 to 1.12 V.

The code-step deck now starts the macro at rest, and the running-carrier ``.ic`` moved from ``benches/macro.sp`` to ``benches/running.sp``, which the other whole-macro decks include. From rest, the guard raises the early enable 3.5 ns after the carrier starts at typical, 6.1 ns at slow_hot and 7.7 ns at slow_cold (scratch runs of the deck at trim 15), so the first step moved from 4 ns to 12 ns, which adds 8 ns to each run. The bench also fails a run whose first sample puts any rated node outside 0 to vpa by more than 50 mV, since no node of a circuit at rest lies there. ``signoff sim`` of the bench at each corner (commit 15ae864, extracted array):

.. list-table::
   :header-rows: 1

   * - Corner
     - Thick-oxide devices
     - Switch drains
   * - typical
     - 0.913
     - 0.915
   * - slow_cold
     - 0.859
     - 0.841
   * - slow_hot
     - 0.785
     - 0.967
   * - fast_cold
     - 0.974
     - 0.847

A gap early in a transmission met no rail load
----------------------------------------------

The guard's rail load hangs below a fade switch gated by held, and held charged from running only through the 200 um res_high_po into the 30 by 30 um MIM that sets the fade. After a transmission starts from rest, held reached 0.52 V at 100 ns and 1.80 V at 1 us, so a gap in about the first 200 ns met little or no load, and vdd_core rose by 49 mV in it, as it did before the load. The stress_settled bench did not show it, because ``running.sp``'s initial condition on the guard's idle node put its operating point in the state of a long-running carrier, with held already charged, and its rail had not reached the set point that a long-running carrier gives it.

The gap benches now run the stress deck without that initial condition, the macro from its operating point and the carrier from t = 0, and stop the carrier for 20 ns at phase 0 at code 31, trim 15, vpa 3.6 V and fast_cold: 100 ns after it starts (stress_gap_early), while vdd_core still rises, and 1 us after it (stress_gap_late), once the rail's slow integrator has brought it within 4 mV of its set point of 1.858 V. Each rates every device from two windows of ten carrier cycles before the stop to 15 ns after the return, and prints the rail's rise in the gap, from its mean over the last ten cycles before the stop to its highest after it (rows stress_gap_early_rise and stress_gap_late_rise, at most 25 mV, half the rise without a load).

The fix is a pfet_01v8 of 4 um from the rail to held, gated by stopped. It charges the MIM as the carrier starts, taking held past 0.9 V 2 ns after enable_early rises at fast_cold (scratch copy of the early deck run to 20 ns), and is off from the stop on, so the fade still runs through the resistor. At rest stopped is high and the pfet is off, and it loads only stopped, so the enables keep their timing. A load of 4.2 mA in place of 3.2 mA (a res_high_po of 7.6 by 10 um) with the same pfet read the same early gap, 0.98713 with the rail at most 1.8575 V, since the rail's highest in the gap comes in the 2 ns before the guard finds the carrier missing, and was not taken.

``signoff sim`` of the gap benches at fast_cold, extracted array, on the circuit of commit 1311e73 with the benches added (before) and at commit 9f27cd5 (after):

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Before
     - After
   * - Every device through the gap
     - stress_gap_early
     - 0.9966 (the limiter's output stage, xmpsource, 1.943 V from gate to source at the return)
     - 0.9871 (the limiter's late-edge latch, xmnkeep, 1.925 V)
   * - vdd_core before the gap, highest from the gap on, rise
     - stress_gap_early
     - 1.8421 V, 1.8914 V, 49.3 mV
     - 1.8422 V, 1.8575 V, 15.3 mV
   * - Every device through the gap
     - stress_gap_late
     - 0.9931 (the limiter's late-edge latch, xmnkeep, 1.937 V at the stop)
     - 0.9931 (the same device and volts)
   * - vdd_core before the gap, highest from the gap on, rise
     - stress_gap_late
     - 1.8543 V, 1.8689 V, 14.6 mV
     - 1.8543 V, 1.8689 V, 14.6 mV

Scratch copies of the early deck on the circuit before the fix, with the code inputs held through 100 ohm in place of 1 kohm, with a 20 ps limit on the time step or with envelope edges of 10 ps, read 0.9966, 0.9964 and 0.9968, so no variant of the project's deck took a device over its rating before the fix. Gaps stopped through the pins, the receivers and the logic were not run. On the fixed circuit the stress bench's gap (0.950 thick-oxide, 0.982 every device), idd18 at typical (5.83 mA) and the startup bench's rail peak at fast_cold (1.978 V, 214 ns above 1.95 V) read as before (``signoff sim`` of stress and startup at fast_cold and of fullcode at typical, the circuit of commit 9f27cd5). In the clean-clone run of bf2ca22 the thick-oxide figures at fast_cold read 0.946 at code 31 and 0.973 through the code steps, against 0.948 and 0.974 in the run of 1a99f4a, and the trim bench's 20 mismatch samples read 15.96 to 16.14 dBm after trim, against 16.00 to 16.12 dBm, while its process corners read the same. The added device takes a mismatch draw of its own, which moves the draws of the devices after it, and that is the likely cause of the samples' move; it was not run apart. The late gap is rated as before, since held was already charged 1 us after the start. Its bench runs 1035 ns at 10 ps steps and took 28 minutes of one core at fast_cold on an otherwise idle machine.


A bit rising with a carrier edge lifts the NAND over its rating
---------------------------------------------------------------

The benches took sky130_fd_sc_hd__and2_2, the gate ahead of each bit, from the kit's library netlist, which gives no junction areas and no wire capacitance. The configuration now lists the gate with the kit's own layout, so that signoff extracts it with Magic for every bench of the whole macro, as it does the unit array, and the logic's current deck takes the same extraction in its copy of the library. With that view the gap benches at fast_cold read (``signoff sim`` at commit 4dfdffb, extracted array and gates):

.. list-table::
   :header-rows: 1

   * - Bench
     - Library netlist (CI of bf2ca22)
     - Extracted gates
   * - stress_gap_early
     - 0.9871 (the limiter's late-edge latch)
     - 0.9978 (site 29's driver, 1.946 V from its NAND's output to the switch gate)
   * - stress_gap_late
     - 0.9931 (the limiter's late-edge latch)
     - 1.00155 (site 19's driver nfet, 1.953 V from gate to source 4.8 ns after the return)

The rail before and in the gaps reads as before (late gap: 1.8542 V before the stop, at most 1.8692 V, a rise of 15.0 mV). Only the array's drivers move, because the extracted gate moves the bits' edges by some tens of picoseconds.

The cause is in the unit cell's NAND. When a bit rises within about 50 ps of a carrier rising edge, both of the NAND's pull-ups turn off together, and their gate-drain overlap and channel charge, with the carrier's coupling through xnand_n1, lift its output above vdd_core before the pull-down stack conducts. In the late gap site 19's bit rises with a carrier edge as the late enable comes up, 4.8 ns after the return, and its NAND's output reaches 1.9518 V on a rail of 1.8515 V, a lift of 100 mV; the output then stands across the driver's gate oxide and the junctions of xnand_n1. Away from such an edge a carrier edge lifts the output about 40 mV. A scratch deck of one unit cell (the fast_cold models, vdd_core held at 1.87 V, an ideal 900 MHz carrier with 130 ps edges, the extracted gate driving each bit with 16 fF of wire, 32 copies with the bit's rise stepped by 35 ps over a carrier period) puts the output at 1.910 V away from the edge and at up to 1.987 V, 117 mV above the rail, on it. The rail's set point leaves 92 mV to the rating, so the coincidence alone takes the output over it. After a gap the coincidence is not chance: the enables rise at a fixed delay after the carrier returns. After a code step it is, and no bench rates the thin-oxide devices through code steps, so that case stands in ``signoff/pending`` (bit_rise_with_carrier_edge) and was not run in the macro.

Three attempts failed, in scratch copies of the project with ``signoff sim`` at fast_cold, extracted array and gates:

1. A larger rail load in the carrier guard, 3.5, 3.75 and 4.2 mA in place of 3.2 mA (res_high_po of 6.27, 6.7 and 7.5 by 10 um): stress_gap_early 0.9975, 0.9973 and 0.9968. With 4.2 mA the rail falls to 1.827 V 10 ns after the stop, but the regulator takes it back, and it stands at 1.840 V against 1.842 V when the odd bits rise.
2. A res_high_po of 0.35 by 50 or 80 um (43.5 or 69 kohm at fast_cold) between each gate and its site, so that the bit rises over a few nanoseconds. The NAND's lift falls to 78 and 70 mV in the late gap, but the bit node, now of high impedance at the carrier's rate, rides up to 90 mV above its rail from what the NAND couples back into it, and nand_n2's gate reaches 1.946 and 1.957 V: stress_gap_late 0.99795 and 1.00343, stress_gap_early 0.9931 and 0.9986. With 80 um the code-step bench did not finish within its 30 minutes, because the operating point from rest, which falls back to ngspice's transient, ran past them.
3. The resistor at 35 um (about 30 kohm) with a MIM of 4.5 by 4.5 um on each bit, which holds the bit's ripple to about 17 mV, and an ``optran`` line in the code-step deck, which takes its operating point in seconds: stress_gap_early 0.9871 and stress_gap_late 0.9931 (both the limiter's late-edge latch; the NAND's lift at most 71 mV), function at slow_cold met (14.854 dBm, 1.75 deg) and fullcode at typical met (16.11 dBm, idd18 5.834 mA). The bits then reach their sites over about 4 ns, and the code-step bench read 1.0038 for the thick-oxide devices at trim 15, against 0.978 without the filters (drain at 7.48 V against 7.25 V), a row that holds now. The filters also drew vdd_bits down to 1.778 V at the early gap's return, against 1.797 V.

None is taken. The row stress_gap_late stays in ``signoff/pending`` at 1.00155. A gap later than 1 us starts with the rail up to 4 mV higher, which was not run.

CI ran past its 120 minutes
---------------------------

The clean-clone run of commit b0e35e8 took 130 min 40 s of wall time and 652 CPU minutes on 8 cores, and CI's own run of that commit reached its 120-minute limit while ``signoff/unit_array.toml`` ran. Its run folders show three causes:

- signoff starts a configuration's benches in the order in which its rows name them, the locked rows first. stress_gap_late, 50 minutes of one core, started 58 minutes into the spec check of ``signoff/gaydpa.toml``, when every other run had started, and ended 40 minutes after the last of them.
- Each bench of the whole macro ran the tester's trim search before its own runs, two 20 ns probes of about a minute each in that run: fullcode, function, codes and stress_steps at four corners, and the fault's fullcode runs again.
- The trim bench at typical also ran every trim code, 16 more probes and 21 minutes of one core, which the recorded run trim_curve gives as well.

The gap rows now have a configuration of their own, ``signoff/gaydpa_gaps.toml``, which ``make check`` runs beside the others. The tester's pick for each process is recorded in ``benches/trim_picks.txt`` (``make trim-picks``): the benches take it, and the trim bench, which still searches at typical, slow_hot and fast_cold, fails where its pick differs from the record. The every-code sweep left CI for trim_curve. The picks did not move: the record holds 6, 8 and 3 for tt, ss and ff, the codes that the benches of the run of b0e35e8 searched for. With the planted drain_plane fault, fullcode now stays at the recorded pick, and the faults of the clean-clone run of b18291d read its efficiency at 24.9 to 29.5%, all four corners below the row's 30%. The clean-clone run of b18291d took 80 min 7 s and 543 CPU minutes, against 130 min 40 s and 652, with every figure the same. It is still over the CPU budget, which stays in ``signoff/pending`` (ci_cpu_time).

Four other savings were tried on copies of that run's decks and not taken:

1. Any XSPICE event-driven instance costs about half again as many time points. The codes deck at typical run to 20 ns took 1574 time points, 288 of them rejected, and 5350 Newton iterations with the logic in d_cosim; with the bits tied low through 1 kohm and no event-driven instance, 1035, 14 and 3599; with the bits tied low and one adc_bridge on a grounded node, or one d_osc and inverter, 1561, 278 and 5204. The pin receivers change nothing, and neither did method=gear or xmu=0.5. The logic of the codes and function benches stays in d_cosim.
2. The probe's step limit of 20 ps against 40, 50 and 80 ps: 45.6, 39.8, 37.5 and 39.8 s for 15.827, 15.799, 15.784 and 15.759 dBm, four runs at once. The time hardly falls, because each time point takes more iterations.
3. The start-up deck's carrier run with a 1 ns step limit in place of 50 ps at typical gave the same figures in 180 s of analysis, beside four other runs, against 510 s in the run of b0e35e8, but the carrier swung to -110 mV against -13 mV.
4. The model's cell fixture with its operating point found by a transient at once (``optran 0 0 0 100n 10u 0``) took 97 s at fast_cold beside three other runs, where the default gmin and source stepping fail and a transient ends the search as well, against 8 minutes in the codes bench of the run of b0e35e8; at typical it found another operating point, whose drain currents differ by up to 10%.

The p-tap row at the array's edge
---------------------------------

Each cell's p-tap row under its vss rail ran to the cell's left and right edges under psdm that ends there too. Between two cells the neighbour's psdm continued it, but at the outer edge of the dummy ring psdm enclosed the tap by 0 against the kit's 0.125 um (rules psd.5a and psd.5b), at both ends of each of the six rows, 12 places. The DRC of ``signoff run signoff/unit_array.toml`` does not report this rule and passed the drawing. The tap row now stops 0.135 um inside each cell, so that psdm encloses it within the cell alone and the taps of two abutting cells stand 0.27 um apart, the tap spacing. The extracted netlist of the array is the same file as before, byte for byte (``signoff run signoff/unit_array.toml --only drc,lvs,pex``), and DRC and LVS pass with 412 devices and 36 ports in the clean-clone CI run of 1e6190d. The layout script checks the enclosure of every diffusion and tap by nsdm or psdm and writes no GDS on a miss; ``tests/test_layout_implants.py`` holds that check to cases drawn at the limit, 0.1 um short of it on the left and on the right, short under nsdm, without an implant, and with the tap row both ways in two abutting cells.
