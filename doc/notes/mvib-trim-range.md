# Trim range at the slow trim point

With I0 = Iu (20 + code), the core at the ss trim point (ss models, resistors and capacitors high, 1.8 V, 27 C) ran at 1.146, 1.571 and 1.999 MHz at codes 0, 7 and 15 with the chaos running, 0.774 of tt at code 7. Only code 15 reached 2.0 MHz, so no code was left to spare at that end.

The kit's passives account for most of that spread (res_high_po sets Vref and the MIM capacitor sets C), and the transistors add little, so the range itself was widened. The fixed leg now holds 18 units instead of 20, which gives I0 = Iu (18 + code), a range of 1.83 and steps of at most 5.6%. The reference diode, its cascode and switch copies, the 10 uA copy and the ivref sink were cut from 27 to 25 fingers, so the unit is 0.4 uA and I0 stays 5.0 uA at code 7.

| point | code 0 | code 7 | code 15 |
|---|---|---|---|
| tt, chaos running | 1.353 MHz | 2.081 MHz | 2.637 MHz |
| ss trim point, chaos running | 1.130 MHz | 1.602 MHz | 2.053 MHz |
| tt, chaos output pair balanced | 1.820 MHz | 2.644 MHz | 3.540 MHz |
| ss trim point, balanced | 1.240 MHz | 1.859 MHz | 2.489 MHz |
| ff trim point, balanced | 2.343 MHz | 3.514 MHz | 4.840 MHz |

The frequency is not quite linear in I0. With the chaos output pair balanced (both gates on x), code 0 to 7 raises f by 1.45 at tt and by 1.50 at both trim points against a current ratio of 1.39, and code 7 to 15 by 1.34 to 1.38 against 1.32. The law at tt is close to f = 0.112 MHz (18 + code - 1.4). A capacitor swing Vref - dVgs that shrinks as I0 rises gives that form, but it has not been separated from other causes. At the ff trim point with the chaos running, codes 7 and 15 both gave 4.707 MHz, because the chaos is periodic there and the multivibrator locks to it.
