# Chaos oscillator in jerk form

The double scroll of the first cut ran its pairs from fixed tails, so gm R moved with process and temperature by more than the width of its chaotic band. The second circuit solves x' = y, y' = z, z' = -a (x + y + z - sgn x). Every tail is mirrored from a beta multiplier inside the block (four unit devices against one, with the resistor rb), and every pair device is the reference's unit device at the reference's current, so gm rb is fixed. The five transconductors are identical unit pairs with 4 rb of degeneration, the sign current is half a unit tail steered by a pair behind a resistor-loaded gain stage (gain near 8 from 8 rb loads), and a is the ratio of the x capacitance to the z capacitance. An RK4 sweep of the equation with a 3.5% to 6% integrator leak and pair saturation at four times the sign step gave chaos from a = 0.28 (0.40 at 3.5% leak) up to about 0.70, with narrow periodic windows.

## Common-mode loop of z oscillating

With the whole load of each state on a pfet whose gate follows the sensed common mode, the z common mode oscillated between 1.2 and 1.7 V. The z load carries three and a quarter unit currents, so its pfet transconductance put the loop crossover above the pole of the 0.8 Mohm sense node. The fixed share of every load now comes from pfets on the reference's gate line, the common-mode pfet carries the remainder, and a 5 um square MIM capacitor across each sense resistor takes the sense pole out of the loop.

## Equilibria stable at the planned a

At a = 0.57 and 0.67 the x state settled on one of the equilibria x = +-1 at tt, and at a = 0.5 it did so at ff_hot. The integrator leak moves the Hopf point of the equilibria from a = 1 down to about 0.85 at 4% leak and 0.64 at 10%, and the measured boundary matched a leak near 9%. The sense resistors (1.6 Mohm, 0.625 uS against a pair transconductance of 15.5 uS) and the pfet loads at l = 2 (0.16 uS each) made most of it. The sense resistors were lengthened to 2.4 Mohm, the degeneration was halved to 4 rb, which raises the transconductance to about 25 uS, and a was lowered to 1/3.

## Divergence slower than the bench window

With 1.2 pF states (a time unit near 90 ns) the attractor was a double scroll at tt but the divergence figure stayed between 10 and 50 mV at most points. The largest Lyapunov exponent of the equation is about 0.1 per time unit, so a 1 mV difference grows only about tenfold in the 2 us that the bench allows. The state capacitors were cut to 4 units of 6 um square (about 0.3 pF with the wiring), which brings the time unit near 15 ns at tt. The ss_cold corner still diverges the slowest.

## Slow divergence at ss_cold at a = 1/3

With x and y on 4 units and z on 12 units (a = 1/3), the divergence figure at ss_cold was 31.7 mV on the schematic, and 3 of 20 mismatch seeds there gave 5.4, 61.2 and 76.8 mV. The band sweep showed ss_cold chaotic at every other point from a = 0.283 to 0.383, so the nominal point sat on a slow spot of the band rather than at its edge. The z state was given a thirteenth unit (a = 4/13 = 0.308). The divergence bench then gave 201.9 mV at ss_cold, and its 20 seeds gave 112.4 to 315.9 mV.
