# Chaos lost in mismatch seeds with small pairs

The first revised cut of the chaos oscillator used unit pairs of w=2 l=0.5 (1 um2 of gate) and state loads of w=2 l=1, to keep the devices' capacitance on the states small. On its schematic the divergence bench at ss_cold gave 5.153 per us at the corner, but over 20 mismatch seeds (`signoff sim` of the divergence bench with `--samples 20`, chaos schematic, multivibrator extracted) 5 seeds grew slower than 1.6 per us (0.755 to 1.218) and 6 gave under 100 mV for the single kick (0.6 to 52.4). In seeds 7 and 14 no kick reached 30 mV, so mismatch had left a periodic orbit.

An offset of a pair, or a difference between the two loads of a state, adds a constant to that state's equation. Offsets on the pairs into z shift the sign term, and at a = 4/9 the shift is seen by z at 1/a of its size. With 1 um2 pairs the threshold spread is near 5 mV a device, about 9% of the sign unit at ss_cold (75 to 78 mV), and the w=2 l=1 loads spread their current by several percent of the sign step.

Each attempt below changed only the sizes named and ran the same bench over the seeds shown:

| attempt | seeds | growth below 1.6 | single kick below 100 mV |
|---|---|---|---|
| first cut: pairs w=2 l=0.5, loads w=2 l=1 (x, y) and w=6.5 l=1 (z) | 20 | 5 (0.755 lowest) | 6 |
| loads w=4.2 l=2.6 (x, y) and w=10 l=2 (z) | 14 | 1 (1.179) | 4 |
| pairs w=4 l=1 | 14 | 1 (1.165) | 1 |
| both, kept | 20 | 0 (2.545 lowest) | 0 (127.3 lowest) |
| loads as kept, pairs w=3 l=0.75, 5 and 11 state units | 20 | 1 (1.247) | 3 |
| loads as kept, w=4 l=1 only in the pairs into z, 6 and 14 state units | 20 | 2 (1.292) | 4 |

The kept sizes hold every seed on the schematic. Their 4 um2 gates put about 16 fF more on x and about 32 fF more on y and z than the first cut's, so the states' stray capacitance is over the 10% budget (see the chaos_alone rows). A larger state capacitance would lower the stray fraction but slow the growth and bring the scroll rate toward the slow frequencies: twice the capacitance would put the ss_cold scroll near 2.9 MHz against 2.33 MHz at code 15, an estimate from the growth sweep that was not run. More current in every pair, with the capacitance raised to keep the time unit, is the lever left.
