# Trim steps pulled by the chaos

With the chaos output pair at w=4 l=0.5, fully steered within about 0.15 V of x, the trim_span bench gave f(7)/f(0) = 1.207 at tt against 1.24 to 1.50, and 1.155 to 1.196 at ff_cold, sf and ss_cold_passives_low. The multivibrator on a steady pair steps 1.42 at tt. At ss_hot, ss_trim and ff_hot_passives_high code 0 ran below 1.2 MHz, and the bench's runs, sized for 1.2 MHz, were too short for 4 + 64 periods. The runs are now sized for 0.8 MHz at code 0 and lengthened in proportion to 18 + code for the other codes. The first 68 periods of a run do not depend on its length, so the old figures stand where they were printed.

## Measurement

Core runs of 100 to 200 us were made at tt with the multivibrator extracted and the chaos from its schematic, with x saved. The steady-pair runs hold the gates of the output pair at 0.78 VDD from a divider while the chaos core keeps running.

| code | bench window | long run | sliding 64-period means | period sigma | x zero crossings |
|---|---|---|---|---|---|
| 0 | 1.436 MHz | 1.437 MHz | 1.372 to 1.486 MHz (1.5%) | 14.0% | 4.05 per us |
| 7 | 1.733 MHz | 1.796 MHz | 1.704 to 1.854 MHz (2.4%) | 17.7% | 4.09 per us |
| 15 | 2.472 MHz | 2.468 MHz | 2.388 to 2.538 MHz (1.4%) | 19.8% | 4.03 per us |

The chaos runs at the same rate at every code, so the multivibrator does not pull the chaos. The 64-period means scatter by 1.4 to 2.4%, which is close to what independent periods would give, so correlated periods are not the main cause. The bench's window at code 7 lies low (1.733 MHz against 1.796 MHz over 120 us), which explains 3.5% of the shortfall. The long-run means still step only 1.250 and 1.374.

The rest is a pull. The scroll residency is about 250 ns at tt, and about half of the power of x lies from 1 to 2 MHz, so one scroll cycle (two zero crossings) takes about as long as one slow period inside the trim range. When the slow period comes near the scroll cycle, the scroll tends to change once per half period, and the mean frequency moves away from the current law. Where it moves depends on the ratio of the two time scales, and that ratio moves between corners because the chaos time unit follows the constant-gm reference and the multivibrator follows Vref, I0 and dVgs.

| corner | x zero crossings | steady pair, codes 0, 7, 15 | chaos running, codes 0, 7, 15 (output pair w=2 l=1) |
|---|---|---|---|
| ff_cold | 5.88 per us | 1.881, 2.714, 3.657 MHz | 2.019, 2.428, 3.379 MHz |
| ff_hot | 4.76 per us | 2.157, 3.030, 3.965 MHz | 1.859, 2.807, 3.592 MHz |

At ff_cold the scroll cycle (2.9 MHz) sits near code 7, which runs 11% below its steady-pair frequency while code 0 runs 7% above it, so the low step falls to 1.20. At ff_hot the scroll cycle (2.4 MHz) sits near code 0, which runs 14% below while code 7 runs 7% below, so the low step rises to 1.51. The multivibrator alone steps 1.44 at ff_cold and 1.40 at ff_hot.

## Output pair steered in part

The first fix lowers the modulation depth. The output pair was made longer and narrower, so that the swing of x (0.38 to 0.46 V peak to peak over the corners) steers it only in part and the current follows x rather than its sign. At w=2 l=1 the gate area stays at 2 um2, so the load on x does not change. Long runs at tt (100 us, and 120 to 200 us for the first pair):

| output pair | code 0 | code 7 | code 15 | low step | high step | sigma at code 7 |
|---|---|---|---|---|---|---|
| w=4 l=0.5 | 1.437 MHz | 1.796 MHz | 2.468 MHz | 1.250 | 1.374 | 17.7% |
| w=2 l=0.5 | | 1.845 MHz | | | | 17.1% |
| w=2 l=1 | 1.466 MHz | 1.957 MHz | 2.655 MHz | 1.335 | 1.357 | 15.0% |
| w=1 l=1 | 1.528 MHz | 2.068 MHz | | 1.353 | | 11.4% |

The pair at w=1 l=1 leaves the period sigma below the 12% that tt needs, so W/L 2 was kept. At w=2 l=1 its sigma is 12.7% at codes 0 and 15.

The trim_span bench with the pair at w=2 l=1:

| point | code 0 | code 7 | code 15 | trim_step_low | trim_step_high |
|---|---|---|---|---|---|
| tt | 1.487 MHz | 1.981 MHz | 2.624 MHz | 1.332 | 1.324 |
| ss_cold | 1.182 MHz | 1.514 MHz | 2.093 MHz | 1.281 | 1.382 |
| ff_hot | 1.859 MHz | 2.807 MHz | 3.592 MHz | 1.510 | 1.279 |
| ss_hot | 1.179 MHz | 1.686 MHz | 2.221 MHz | 1.430 | 1.317 |
| ff_hot_low | 2.080 MHz | 2.823 MHz | 3.777 MHz | 1.357 | 1.338 |
| ff_cold | 2.019 MHz | 2.428 MHz | 3.379 MHz | 1.203 | 1.392 |
| sf | 1.514 MHz | 1.972 MHz | 2.714 MHz | 1.302 | 1.376 |
| fs | 1.370 MHz | 1.861 MHz | 2.596 MHz | 1.358 | 1.395 |
| ff_trim | 1.954 MHz | 2.601 MHz | 3.569 MHz | 1.331 | 1.372 |
| ss_cold_passives_low | 2.015 MHz | 2.583 MHz | 3.473 MHz | 1.282 | 1.345 |
| ff_hot_passives_high | 1.055 MHz | 1.579 MHz | 2.052 MHz | 1.496 | 1.300 |

ss_trim was not run with this pair. The chaos figures held at the nominal points (divergence 391.3 mV at tt and 219.4 mV at ss_cold, chaos_alone 370.3, 319.7 and 418.6 mV at tt, ss_cold and ff_hot on the schematic), but mismatch seed 7 at ss_cold gave a divergence of only 58.7 mV. The same seed gives 318.3 mV with the pair at w=4 l=0.5 and 224.4 mV with it at w=1 l=0.5, which has the same W/L and a quarter of the gate area. The pair was moved to w=1 l=0.5.

With the pair at w=1 l=0.5:

| point | code 0 | code 7 | code 15 | trim_step_low | trim_step_high |
|---|---|---|---|---|---|
| tt | 1.518 MHz | 1.973 MHz | 2.705 MHz | 1.300 | 1.371 |
| ss_cold | 1.182 MHz | 1.592 MHz | 2.194 MHz | 1.347 | 1.378 |
| ff_hot | 1.966 MHz | 2.815 MHz | 3.343 MHz | 1.432 | 1.188 |
| ff_cold | 2.055 MHz | 2.462 MHz | 3.431 MHz | 1.198 | 1.393 |
| sf | 1.550 MHz | 2.017 MHz | 2.784 MHz | 1.301 | 1.381 |
| ss_trim | 1.151 MHz | 1.535 MHz | 2.070 MHz | 1.333 | 1.349 |

The other crossings were not run again with this pair.

The divergence figure is 243.9, 228.0 and 403.4 mV at tt, ss_cold and ff_hot, and 101.6 to 299.3 mV over the 20 mismatch seeds at ss_cold. chaos_alone gives 367.4, 302.7 and 402.4 mV on the schematic. The jitter bench at tt chose code 7 and gave 1.973 MHz, a period sigma of 14.95% and 14.40 fast periods.

At ff_hot the pulled code moved from code 0 to code 15 when the pair kept its W/L and lost three quarters of its gate area, so the pull is as sensitive to small changes of the circuit as it is to the corner.

## Faster chaos

A third attempt, made as a study and not adopted, doubled the transconductance of the chaos block at the same currents (every unit nfet at four times the W/L with the same gate area, every resistor halved), so that its time unit halves. At ff_cold, code 0, the x zero crossings rose from 5.88 to 12.4 per us, and code 0 ran at 1.878 MHz against 1.881 MHz on the steady pair, so the pull had gone. The period sigma fell to 6.9%, far below what tt needs, because a half period now averages more than one scroll change. The chaos band, the divergence figure and the other codes and corners were not measured on it.

## Status

A smaller depth shrinks the pull but does not remove it, and the depth that the period sigma needs at tt leaves ff_cold outside the low step with either pair, and ff_hot near a limit of one step or the other. The remedy is to take the scroll cycle out of the trim range at every corner, with a chaos time unit several times shorter than now, so that a half period spans several scroll changes at the highest code and corner, with a deeper output pair to hold the period sigma, which has not been tried. That asks for more transconductance in the chaos block, because the wiring already makes up much of the 0.3 pF on each state, and the chaos band and the divergence figures must then be measured again.

The whole grid of `make crossings` at 9594134 (output pair at w=1 l=0.5, extracted core) gave trim_step_low from 1.3533 to 1.5015 and trim_step_high from 1.2996 to 1.4309 over its 22 points. ff at 1.62 V and 85 C is over the low step's 1.50 with 1.5015 (1.9845, 2.9797 and 3.8723 MHz at codes 0, 7 and 15), where the pair at w=2 l=1 had given 1.357. It is kept in CI's crossings with the trim_span bench and stands in signoff/pending.
