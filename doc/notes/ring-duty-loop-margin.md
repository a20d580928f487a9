# Duty loop margin where the plant gain is high

The duty loop had 64.3, 66.3 and 65.4 degrees at tt, ss_cold and ff_hot, but 44.8 degrees at ff_cold and 50.7 at sf. The gain from vctl to the mean of fast is 0.68 V/V at tt and 1.32 V/V at ff_cold (1.23 at sf), because the trim device works at a lower overdrive there, and the amplifier's pair in weak inversion gains further from the cold. The crossing moved from 2.5 MHz at tt to 5.7 MHz at ff_cold.

## Cause

The two sections of the duty average (100 k with 5 ns, then 50 k with the pair gates) load each other, so their poles are not both near 32 MHz. The first lies near 8.5 MHz and the second above 100 MHz. At a 5.7 MHz crossing the first pole alone takes about 34 degrees and the amplifier's mirror pole near 30 MHz about 11, which accounts for the 45 degrees lost.

## Fix

A 50 kohm resistor (0.35/54 um) in series with the 0.68 pF compensation capacitor places a zero near 5 MHz, below the filter's first pole. Above the zero the loop gain flattens at the amplifier's transconductance times the resistor times the plant gain, about 1.2 at ff_cold, so the crossing stays close to the filter pole and the zero returns most of its phase. The capacitor, the amplifier current and the slew from a rail are unchanged, so the settling from a railed start is no slower.

The resistor also lets the ring's ripple reach vctl, which moves the settled vctl by about 15 mV (0.929 to 0.946 V at ff_cold). The loop takes this up, and the plant gain at the new point is a little lower.

## Attempts

The figures are from the stability bench's duty deck at the named corner.

| change | ff_cold | sf | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| as before | 44.8 | 50.7 | 64.3 | 66.3 | 65.4 |
| 25 kohm zero resistor (0.35/27 um) | 71.4 | | | | |
| 100 kohm zero resistor (0.35/108 um) | 70.2 | | | | |
| 50 kohm zero resistor (0.35/54 um), kept | 84.5 | 88.3 | 93.8 | 95.4 | 91.9 |

With 25 kohm the zero lies near 9 MHz and gives too little phase at the crossing. With 100 kohm the flat loop gain above the zero is about 2.3 at ff_cold, so the crossing moves up to 14.7 MHz, where the filter and mirror poles take the phase back.

## Result

With the 50 kohm resistor the stability bench gives the duty loop these margins.

| corner | margin (deg) | crossing (MHz) | plant gain (V/V) |
|---|---|---|---|
| tt | 93.8 | 2.68 | 0.62 |
| ss_cold | 95.4 | 2.02 | 0.52 |
| ff_hot | 91.9 | 2.71 | 0.61 |
| ss_hot | 93.9 | 0.70 | 0.23 |
| ff_hot_low | 92.0 | 1.47 | 0.36 |
| ff_cold | 84.5 | 7.24 | 1.15 |
| sf | 88.3 | 5.49 | 1.17 |
| fs | 93.2 | 0.59 | 0.14 |
| ss_trim | 95.6 | 1.80 | 0.49 |
| ff_trim | 91.1 | 3.55 | 0.71 |
| ss_cold_passives_low | 91.2 | 2.12 | 0.45 |
| ff_hot_passives_high | 96.4 | 2.60 | 0.67 |

The ring bench reads 50.08% and 159.4 MHz at ss_cold, 50.14% and 193.0 MHz at ff_cold and 50.16% and 188.4 MHz at sf, and its 20 mismatch seeds read 49.81 to 50.40% with a sigma of 0.15%. The shorter reference resistor of the divider fault still holds the duty near 47.9% at tt.

## Gain margin

Above the zero the loop gain falls again with the filter pole. A run of the stability bench's duty deck with the loop gain written out gives 19.5 dB of gain margin at ff_cold (phase -180 degrees near 56 MHz) and 20.0 dB at sf (near 47 MHz).
