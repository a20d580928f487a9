# Model slow period sigma above the transistor core

The first model bench at tt chose code 4 and gave a slow period sigma of 79.1 ns (15.4%) over 20,000 periods, against 63.7 ns (11.9%) in the transistor core at code 4 over 64 periods after the first 4, so the model is 24.1% high against at most 20%. Its mean frequency was 1.948 MHz against 1.869 MHz in the core.

## What was checked

The 64-period windows of the model's own 20,000 periods give a sigma from 59.9 ns to 96.1 ns (5% and 95% points, median 79.0 ns), so the core's figure sits near the model's 8% point. The scatter of 64 periods explains only part of the difference.

In a core run at tt, code 4, the differential x from 5 to 25 us has an rms of 96.8 mV and spans -197.5 to 188.7 mV. The chaos block alone, with a and b held at 1.0 V, gives 98.2 mV and -196.5 to 189.2 mV. The attractor's size is the same in both.

The output pair's steering fitted from the block with a and b held at 0.8 V and 0.9 V instead of 1.0 V changed by under 4% (width 0.201 and 0.196 V against 0.194 V), so the static drain level of the pair does not explain it.

## Cause and fix

The cause is not established. The divergence figure of the extracted core at tt is 19.6 mV, so the chaos there follows a near-periodic orbit, while the model solves the block alone, whose a and b are held. The coupling from the multivibrator's edges into x (see Chaos lost at tt and ss_cold in the extracted core) is not in the model, and an orbit pulled toward the slow frequency would modulate successive periods alike and lower their spread. A model of that coupling needs a chaos run with a and b driven by the multivibrator's waveform. model_agreement stays on the pending list with this figure.
