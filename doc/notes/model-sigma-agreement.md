# Model slow period sigma above the transistor core

The first model bench at tt chose code 4 and gave a slow period sigma of 79.1 ns (15.4%) over 20,000 periods, against 63.7 ns (11.9%) in the transistor core at code 4 over 64 periods after the first 4, so the model is 24.1% high against at most 20%. Its mean frequency was 1.948 MHz against 1.869 MHz in the core.

## What was checked

The 64-period windows of the model's own 20,000 periods give a sigma from 59.9 ns to 96.1 ns (5% and 95% points, median 79.0 ns), so the core's figure sits at the model's 9% point (27 of 312 windows lie below it). The scatter of 64 periods explains only part of the difference.

In a core run at tt, code 4, the differential x from 5 to 25 us has an rms of 96.8 mV and spans -197.5 to 188.7 mV. The chaos block alone, with a and b held at 1.0 V, gives 98.2 mV and -196.5 to 189.2 mV. The attractor's size is the same in both.

The output pair's steering fitted from the block with a and b held at 0.8 V and 0.9 V instead of 1.0 V changed by under 4% (width 0.201 and 0.196 V against 0.194 V), so the static drain level of the pair does not explain it.

The output pair's currents were probed in a core run at tt, code 4 (a 0 V source in each of ia and ib, 5 to 25 us). While slow is high, a falls, so the capacitor carries I0 + ia as the model assumes. The steering law fitted from the block alone, applied to the core's own x, gives the current of the discharging side with a mean of 3.79 uA and a sigma of 2.21 uA, against 3.72 uA and 2.26 uA probed. The steering holds in the core.

The discharging side carries 3.72 uA of the 9.11 uA tail on average and the other side 5.39 uA, where a free-running chaos would split it evenly. So x in the core is correlated with the phase of slow, and the chaos is entrained by the multivibrator.

## Cause and fix

The model solves the chaos block as it runs alone, with a and b held, and has no path from the multivibrator back into x. In the core the multivibrator's edges reach x (see Chaos lost at tt and ss_cold in the extracted core) and entrain it. The entrained chaos lowers the mean capacitor current, which lowers the frequency (1.869 MHz in the core against 1.948 MHz in the model), and repeats its pattern from period to period, which lowers the spread. The fix is a coupling term in the x equation driven by the voltages of a and b, fitted from a chaos run with a and b driven by the multivibrator's waveform, which needs a and b as voltages in the model's multivibrator. model_agreement stays on the pending list with this figure.
