# Model slow period sigma above the transistor core

The first model bench at tt chose code 4 and gave a slow period sigma of 79.1 ns (15.4%) over 20,000 periods, against 63.7 ns (11.9%) in the transistor core at code 4 over 64 periods after the first 4, so the model is 24.1% high against at most 20%. Its mean frequency was 1.948 MHz against 1.869 MHz in the core.

## What was checked

The 64-period windows of the model's own 20,000 periods give a sigma from 59.9 ns to 96.1 ns (5% and 95% points, median 79.0 ns), so the core's figure sits at the model's 9% point (27 of 312 windows lie below it). The scatter of 64 periods explains only part of the difference.

The model's RK4 step is not the cause: with the parameters of tests/cases/model_tt.params at code 4, a 1 ns step gave a sigma of 79.05 ns and a 250 ps step 80.03 ns over 20,000 periods, at a mean of 513.3 ns in both.

In a core run at tt, code 4, the differential x from 5 to 25 us has an rms of 96.8 mV and spans -197.5 to 188.7 mV. The chaos block alone, with a and b held at 1.0 V, gives 98.2 mV and -196.5 to 189.2 mV. The attractor's size is the same in both.

The output pair's steering fitted from the block with a and b held at 0.8 V and 0.9 V instead of 1.0 V changed by under 4% (width 0.201 and 0.196 V against 0.194 V), so the static drain level of the pair does not explain it.

The output pair's currents were probed in a core run at tt, code 4 (a 0 V source in each of ia and ib, 5 to 25 us). While slow is high, a falls, so the capacitor carries I0 + ia as the model assumes. The steering law fitted from the block alone, applied to the core's own x, gives the current of the discharging side with a mean of 3.79 uA and a sigma of 2.21 uA, against 3.72 uA and 2.26 uA probed. The steering holds in the core.

The discharging side carries 3.72 uA of the 9.11 uA tail on average and the other side 5.39 uA, so x in the core is correlated with the phase of slow. The study below shows that the model's chaos is correlated with it in the same way, without a coupling.

## Coupling study

A core run at tt, code 4, 30 us on a 0.5 ns step with the inner nodes saved gave 45 slow periods after 5 us with a sigma of 71.27 ns at 1.859 MHz. Averaged over the phase of slow, x sits at -26.3 mV while slow is high and at +30.5 mV while it is low. The same core with the chaos block's bias currents (ich and ima) taken from bench sources, the bias block's outputs held at their working levels, gave -26.9 and +19.8 mV and 73.20 ns over 46 periods, so the bias block does not carry the effect.

The chaos block alone with a and b driven through 1 kohm by the multivibrator's waveform (on level 0.985 V, swing 0.275 V, period 535 ns, 12 us) shows no path back into x. Terms in va - vb, its derivative and the common mode of a and b, added to the x equation's least squares, lower its residual by under 0.01%, and the derivative's coefficient (0.0016) moves x by under 1 mV over the swing. The discharging side carries 4.58 uA of the 9.11 uA tail against 4.53 uA on the other.

The model shows the same asymmetry as the core without any coupling. A trace of the model at code 4 gives x at -36.6 mV while slow is high and +22.1 mV while it is low, and the discharging side carries 3.63 uA against 3.99 uA. A half period with a low discharging current lasts longer, so it weighs more in a time average. The asymmetry is this selection by the multivibrator and not an entrainment of the chaos.

The driven block does show the output pair's share moving with its drain. Against the steering law, ia is 0.21 uA low with a from 0.70 to 0.75 V and 0.06 uA high with a from 1.1 to 1.3 V, because the pair leaves saturation near the low of its drain.

The model's multivibrator was replayed on the transistors' x (same Q, td, steering and bias). On the core's own x it gives 48 periods of 504.8 ns with a sigma of 65.31 ns (12.9%), against 538.0 ns and 71.27 ns (13.2%) in the core over the same span. On 60 us of the chaos block alone it gives 113 periods of 507 ns with a sigma of 74.5 ns (14.7%), against 15.4% from the model's own chaos over 20,000 periods. So the model's multivibrator follows the core's relative spread from the core's x, and the chaos equations give about 5% more relative spread than the transistor block. Both comparisons rest on 48 and 113 periods, whose sigma scatters by about 10% and 7%, so neither difference is resolved. The mean is resolved, and the core's mean period is 6% longer than the multivibrator fit gives for the same currents.

## Attempts

| change | model sigma (ns) | model frequency (MHz) | sigma_error_pct | poker_max, tt | poker_max, ss_cold |
|---|---|---|---|---|---|
| none, the first model bench | 79.06 | 1.9483 | 24.09 | 28.17 | 32.62 |
| drain terms in the output pair's share, a and b as voltages in the multivibrator | 79.07 | 1.9459 | 24.12 | 44.76 | 63.37 |

The drain terms were ia = ima ((1 + g) / 2 + kd (va - vb) - kt (exp(-va / vk) - exp(-vb / vk))), with the discharging side ramping from von + vsw down to von - vsw over the switching charge and the other side at von. kd, kt and vk were fitted by least squares (vk by golden-section search) from the chaos block driven at a and b through 1 kohm by the multivibrator's waveform at code 7, and von and vsw from the multivibrator runs alone (1.036 V and 0.26 V at tt). The fit at tt gave kd 0.0207 /V, kt 1.54 and vk 0.156 V. The term moved the sigma by 0.01 ns, and it raised the poker statistic at ss_cold to 63.37 against at most 57 (the 20 blocks at code 10 gave 14 to 63, against 13 to 21 over the first five blocks with kd and kt set to zero in the same parameter file). The drain voltage feeds the multivibrator's own charge back into its current, and why that correlates the sampled bits was not found. The term was removed, so the model is the first one. It had also raised the model's CPU time at tt from 143.8 s to 181.8 s.

## Cause and fix

No coupling from a and b into x was found at tt. The gap has three parts. The chaos equations appear to give about 5% more relative spread than the transistor block. The core's 64 periods give a sigma with a scatter of about 9% on their own (the model's 64-period windows span 59.9 to 96.1 ns). The core's mean period is 6% longer than the multivibrator fit gives for the same currents. The chaos block's load on a and b does not explain it, because the multivibrator run of code 0 with the chaos block attached (its tail at 1 nA) gave 588.5 ns against 591.3 ns alone. A longer period would also raise the model's sigma in nanoseconds by about as much. The next steps are a multivibrator run with the side currents unequal, as the chaos makes them, to find what lengthens the core's period, and a fit of the chaos equations that matches the block's spread of the charge over half a period as well as its derivatives. model_agreement stays on the pending list with 24.09%.
