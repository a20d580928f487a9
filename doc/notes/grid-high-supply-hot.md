# Slow chaos and duty loop out of range in the whole grid

The whole grid of `make crossings` at commit e4c0452 (chaos oscillator and multivibrator extracted, bias and ring from their schematics) met three failures that no configuration had run before.

At 1.98 V the chaos slows or stops as the temperature or the process pushes the states' common mode toward VDD. The growth over eight kicks was 0.242 per us at tt, 85 C (no kick reached 30 mV), 0.819 per us at ss, 85 C and 1.134 per us at ss, -20 C, against at least 1.6, and fs at 85 C rests on an equilibrium (Chaos at rest at fs, 1.98 V, 85 C). The start-up bench still shows 310 to 421 mV of swing at the first three points, so only the growth bench tells them apart. The states' common mode and the loads' headroom were not measured in these runs, so the cause is taken from the review of revision 3, where the pfet loads leave saturation 0.2 to 0.3 V below VDD, and is not established here.

Single kicks stayed under 100 mV at tt, 1.62 V, -20 C (46.4 mV), sf, 1.62 V, 85 C (4.8 mV) and ff, 1.98 V, 85 C with the passives high (98 mV), while the growth at the same points held (2.253 to 2.578 per us). These follow the numerical detail of one kick (Chaos growth bench).

At fs, 1.62 V, 85 C the ring's duty was 48.653%. The duty loop's gain there is 9.9 dB with a plant gain of 0.037, against 28 to 52 dB elsewhere, so the loop leaves most of the output stage's skew.

No fix has been made. The states' common mode held near mid-supply belongs to the chaos oscillator's revision 3 and the duty loop's range to the five-stage ring. Every point is kept in signoff/sonchaos_crossings.toml with the bench that shows it, and each failing row is in signoff/pending.
