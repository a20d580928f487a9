# Growth sweep

Made by scripts/growth_sweep.tcl (`make growth-sweep`) at commit b50b6c1 with local changes, a schematic run of the chaos oscillator and the bias beside the drawn multivibrator.

Each point scales the area of every state capacitor (units of 6 by 6 um, 4, 4 and 9 on x, y and z) by the time-unit factor and the width of the output pair's tail xmnma (w=40, nf=2) by the depth factor. Growth is met at 1.6 per us or more, sigma at 12 to 20% of the period at tt and at 10% and 8 fast periods or more elsewhere, trim where trim_step_low is 1.24 to 1.50 and trim_step_high 1.20 to 1.45, and clear where the scroll rate of x is at least 1.5 times the slow frequency at code 15.

| time unit | depth | corner | growth_per_us | sigma_fast_periods | sigma (% of period) | trim_step_low | trim_step_high | scroll (MHz) | code 15 (MHz) | growth | sigma | trim | clear |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.00 | 1.00 | tt | 6.288 | 13.381 | 14.25 | 1.3373 | 1.3653 | 7.551 | 3.0336 | met | met | met | met |
| 1.00 | 1.00 | ss_cold | 5.153 | 10.162 | 12.40 | 1.3304 | 1.3931 | 5.816 | 2.3277 | met | met | met | met |
| 1.00 | 1.00 | ff_hot | 8.061 | 14.731 | 16.50 | 1.3438 | 1.3790 | 9.694 | 4.0494 | met | met | met | met |
| 1.00 | 1.00 | ff_cold | 9.002 | 13.419 | 14.87 | 1.3377 | 1.3462 | 10.000 | 3.8522 | met | met | met | met |
| 0.70 | 1.00 | tt | 8.740 | 11.780 | 12.43 | 1.3083 | 1.2997 | 10.102 | 2.9146 | met | met | met | met |
| 0.70 | 1.00 | ss_cold | 5.752 | 10.248 | 12.11 | 1.3168 | 1.3747 | 7.755 | 2.3650 | met | met | met | met |
| 0.70 | 1.00 | ff_hot | 9.596 | 11.537 | 13.53 | 1.2993 | 1.3523 | 14.082 | 4.0196 | met | met | met | met |
| 0.70 | 1.00 | ff_cold | 12.905 | 8.584 | 9.65 | 1.4230 | 1.2277 | 14.286 | 3.7900 | met | missed | met | met |
| 0.70 | 1.25 | tt | failed | failed | failed | 1.2943 | 1.1748 | failed | 1.9603 | failed | failed | missed | failed |
| 0.70 | 1.25 | ss_cold | 6.865 | failed | failed | 1.3477 | 1.1547 | 7.755 | 1.5850 | met | failed | missed | met |
| 0.70 | 1.25 | ff_hot | failed | 14.449 | 13.39 | 1.2350 | 1.1210 | failed | 2.5027 | failed | met | missed | failed |
| 0.70 | 1.25 | ff_cold | failed | 10.032 | 8.85 | 1.2454 | 1.2249 | failed | 2.5974 | failed | missed | met | failed |
| 0.50 | 1.50 | tt | failed | failed | failed | 1.2816 | 1.2317 | failed | 1.7257 | failed | failed | met | failed |
| 0.50 | 1.50 | ss_cold | 7.781 | failed | failed | 1.2913 | 1.2157 | 10.816 | 1.4308 | met | failed | met | met |
| 0.50 | 1.50 | ff_hot | failed | 11.316 | 8.44 | 1.2474 | 1.2572 | failed | 2.2812 | failed | missed | met | failed |
| 0.50 | 1.50 | ff_cold | failed | 10.710 | 7.90 | 1.1981 | 1.1892 | failed | 2.0292 | failed | missed | missed | failed |

The 48 runs took 147.4 CPU minutes.

| run without figures | last line |
|---|---|
| u070_d125_tt_divergence | divergence: kick 5 moved x by 2.707 mV, not about 1 mV |
| u070_d125_tt_jitter | jitter: trimmed run: 67 rising slow edges after start-up, 69 needed |
| u070_d125_ss_cold_jitter | jitter: trimmed run: 68 rising slow edges after start-up, 69 needed |
| u070_d125_ff_hot_divergence | divergence: kick 8 moved x by 3.467 mV, not about 1 mV |
| u070_d125_ff_cold_divergence | divergence: kick 1 moved x by 3.758 mV, not about 1 mV |
| u050_d150_tt_divergence | divergence: kick 8 moved x by 2.168 mV, not about 1 mV |
| u050_d150_tt_jitter | jitter: point run: 32 rising slow edges after start-up, 37 needed |
| u050_d150_ss_cold_jitter | jitter: point run: 30 rising slow edges after start-up, 37 needed |
| u050_d150_ff_hot_divergence | divergence: kick 1 moved x by 2.530 mV, not about 1 mV |
| u050_d150_ff_cold_divergence | divergence: kick 1 moved x by 0.294 mV, not about 1 mV |
