# Crossings kept in CI

`make crossings` runs the short benches at every point of the grid. CI runs only the points where a row once failed while tt, ss_cold and ff_hot held it, each with the shortest bench that printed the failing figure (signoff/sonchaos_crossings.toml). A failure that the three corners also showed is left to the main configuration.

Points are named process, temperature and supply (ff_cold_high is ff at -20 C and 1.98 V). ss points have the resistors and capacitors high, ff points low, and tt, sf and fs points typical, except at the two points with the passives opposite. The first nine crossings were called ss_hot, ff_hot_low, ff_cold, sf, fs, ss_trim, ff_trim, ss_cold_passives_low and ff_hot_passives_high, and sf and fs were run at 1.8 V and 27 C.

| point | row | failing figure | where it was recorded | kept with |
|---|---|---|---|---|
| fs_hot_high | startup_chaos | 1 mV, x at rest | start-up run on 279b71c (Chaos at rest at fs, 1.98 V, 85 C) | startup |
| fs_hot_low | ring_duty | 48.653% | whole grid at e4c0452 | ring |
| tt_hot_high, ss_cold_high, ss_hot_high | chaos_growth, chaos_divergence | 0.242, 1.134 and 0.819 per us; 0.4, 5 and 2.9 mV | whole grid at e4c0452 | divergence |
| tt_cold_low, sf_hot_low, ff_hot_passives_high | chaos_divergence | 46.4, 4.8 and 98 mV, with the growth at 2.578, 2.253 and 2.263 per us | whole grid at e4c0452 | divergence |
| ff_cold_high | loop_stability | duty loop 44.8 deg | crossings tables of 9afbc15 and fd86d6b (Duty loop margin where the plant gain is high) | stability |
| ff_cold_high | trim_step_low | 1.155, then 1.198 and 1.167 | 9afbc15, 0517663, 40b752e (Trim steps pulled by the chaos) | trim_span |
| sf, 1.8 V, 27 C | loop_stability | duty loop 50.7 deg | 9afbc15 and fd86d6b, as above | stability |
| ss_cold_passives_low | trim_step_low | 1.189, then 1.234 | 9afbc15, 40b752e | trim_span |
| ss_hot_low | ring_duty | 48.7% with a 0.5/2 um trim device | fec8383 (Duty loop trim and margin) | ring |
| ff_trim | trim_step_high | codes 7 and 15 both at 4.707 MHz, chaos periodic | 9cfc264 (Trim range at the slow trim point) | trim_span |
| ff_hot_low | trim_step_low | 1.5015 | whole grid at 9594134 | trim_span |
| ff_hot_passives_high | trim_step_low, trim_step_high | no figure, code 0 run too short for 69 edges | 9afbc15 (Trim steps pulled by the chaos) | trim_span |
| ss_hot_low, ss_trim | trim_step_low, trim_step_high | no figure, as above | 9afbc15 | ff_hot_passives_high, whose code 0 is the slowest |
| ss_trim | model bench | multivibrator fit run too short | Multivibrator run too short at the ss trim point | main configuration, whose model bench fits ss_cold at this point |
| sf, 1.8 V, 27 C | trim_step_low | 1.196 | 9afbc15, where tt also missed (1.236) | main configuration |
| all nine | loop_stability | replica loop 49.8 to 57.7 deg | 9afbc15, where ss_cold also missed (48.1 deg) | main configuration |

With the points of the whole grid added, the configuration holds 14 points. From the bench times at tt in the README (startup 22 s, stability 51, ring 99, divergence 206, trim_span 476) its one startup, two stability, two ring, six divergence and five trim_span runs take about 66 CPU minutes, 40 of them in trim_span. In the `.ci/run` at 2d4d6c4 it took 46.8 minutes of wall time beside the main configuration.

The first circuit's chaos was also periodic at both trim points and at the 85 C points of a review's runs, while ff_hot was periodic too. Those points are left to the main configuration and to the whole grid, where both trim points and every 85 C point now run the divergence bench.
