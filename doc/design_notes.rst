Design notes
============

Each entry is a failure met while the macro was designed, with its cause and the fix. Figures come from schematic runs unless stated.

Cascode pins in the wrong order
-------------------------------

The first array run left the drain at vpa with no current. The cascode was written with its gate and source exchanged, so vg2 sat on its source. The kit's MOSFETs take d, g, s, b, and the line was corrected.

Drain load of 55 ohm gave too much power and no trim leverage
-------------------------------------------------------------

The first cell (switch 16 um, cascode 60 um, ballast 5.73 um by 3 um) into the planned 55 ohm drain load gave 18.8 dBm at vg2 of 2.4 V with an ideal carrier. Halving the cell and raising the drain load to about 100 ohm (13.8 nH shunt, 3.5 pF series, a loaded Q near 1) brought it to 16.1 dBm at the same efficiency near 41%, and also filters the harmonics better. With the ballast then carrying most of the cell's resistance, moving vg2 from 2.0 to 3.2 V moved power by only 0.4 dB, far less than the process spread that the trim must cover.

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

Carrier gap at code 31
----------------------

With the carrier stopped for 20 ns at code 31 and trim 15 at fast_cold and 3.6 V, a cascode's gate to drain reached 5.69 V, over its 5.5 V rating, when the carrier returned. This is the second review's case R3. The requirement on the user (code 0 or rst_n low before the carrier stops) stands in the datasheet, and the project row ``stress_carrier_gap`` stays open until the circuit itself is safe.
