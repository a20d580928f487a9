# Chaos growth bench: kick size, bursts and early excursions

The divergence bench kicks x at eight instants of a corner run (four in a mismatch sample) and prints growth_per_us, the median over the kicks of ln 30 over the time the x difference needs to reach 30 mV. Three faults of the measurement itself were met while the bench was built. Every run below is `signoff sim signoff/sonchaos.toml divergence` on the core at code 7, with the chaos oscillator and the multivibrator extracted.

## Kick size

The single-kick bench drove 35 nA for 10 ns into x, a charge sized for 0.35 pF. In the drawn block that pulse moved x by 0.608 mV at tt, read 20 ns after the kick. Every x_divergence_mv before this bench, including those in "Chaos lost at tt and ss_cold in the extracted core", therefore came from a kick of about 0.6 mV. The pulse is now 58 nA, and the bench fails unless x moves by 0.7 to 1.4 mV. It moved x by 0.995 to 1.020 mV at tt, 0.924 to 0.948 mV at ss_cold and its seeds 1 to 3, and 0.994 to 1.092 mV at ff_hot.

## Bursts

The first set of instants put the eight kicks 0.27 us apart from 3.11 to 5.0 us. At tt every kick reached 30 mV between 5.75 and 5.97 us, so the eight rates rose with the kick instant, from 1.19 to 3.64 per us, and measured only how far each kick lay ahead of one event. Read in 0.25 us bins, the difference stays within a few millivolts for most of each window, and in the four latest kicks it grew from under 10 mV to about 100 mV within a single bin. The kicks now stand 0.76 us apart from 3.48 to 8.8 us (13 to 15 scroll periods), and a sample takes every second one (3.48, 5.0, 6.52 and 8.04 us).

Between the two sets of instants only the breakpoints of the zero-amplitude kick sources changed. Even so, x_divergence_mv, which comes from the same kick at 5 us, moved from 242.5 to 308.2 mV at tt, from 154.1 to 23.9 mV at ss_cold and from 149.0 to 35.1 mV at ff_hot. A single kick's figure thus depends on the time steps taken before it. Every run of the bench carries every kick source, so the plain run and each copy take the same steps up to the kick, and the difference before every kick reads 0.0000 mV.

## Early excursions

A kick that stays below 30 mV in its 3 us window was first rated by its largest ln(|dx| / 1 mV) / (t - t_kick) from 0.5 us after the kick on. In ss_cold seed 1 the second kick (5 us) had grown to 14.7 mV 0.57 us after the kick and never reached 30 mV. It was rated at 4.737 per us, faster than both kicks of that seed that did reach 30 mV, and the seed's median read 2.570 per us. Such a kick is now rated no faster than ln 30 over the window (1.134 per us), as if it had reached 30 mV at the end of the window. So every kick that stayed below 30 mV ranks behind every kick that reached it, and the seed reads 1.381 per us.

## Results

| run | growth_per_us | kicks at 30 mV | x_divergence_mv | ngspice CPU (s) |
|---|---|---|---|---|
| tt | 1.947 | 7 of 8 | 308.2 | 495.5 |
| ss_cold | 1.333 | 4 of 8 | 23.9 | 435.5 |
| ff_hot | 2.218 | 8 of 8 | 35.1 | 545.9 |
| ss_cold seed 1 | 1.381 | 2 of 4 | 5.2 | 237.7 |
| ss_cold seed 2 | 1.736 | 4 of 4 | 32.6 | 196.1 |
| ss_cold seed 3 | 2.852 | 4 of 4 | 281.8 | 224.4 |

Single kicks are rated from 1.13 to 11.4 per us at tt and from -0.02 to 5.0 per us at ss_cold. At ss_cold the kicks at 3.48, 8.04 and 8.8 us never exceed 4.8 mV in their 3 us windows (the last one never exceeds 1.0 mV), so the core there runs through long stretches in which a difference does not grow at all, between bursts in which it grows fast. chaos_growth misses at ss_cold and in seed 1.

## Cause and fix

The kick was sized for the schematic's x capacitance, and the kicks of the first set all fell within one stretch between two bursts. The kick is now sized and checked on the drawn block, the kicks span 5.3 us, and a kick that never reached 30 mV is bounded by the rate of one that reached it at the end of its window.

## Kick size on the revised core

Revision 3 cut the drawn x capacitance from about 0.58 pF to about 0.31 pF, so the 58 nA pulse would move x by about 2 mV and fail the bench's check. The pulse is now 31 nA for 10 ns, and each kick's rate starts from its own measured size, ln (30 mV over the size) over the time to 30 mV, with the check widened to 0.5 to 2 mV. Bench capacitance added by the drawn band (up to 15% more on x) and the sweep's smaller state capacitors move the kick by up to a factor of two, and a rate taken from a nominal 1 mV would then be off by up to ln 2 over the time to 30 mV.
