# Trim range at the slow trim point

With I0 = Iu (20 + code), the core at the ss trim point (ss models, resistors and capacitors high, 1.8 V, 27 C) ran at 1.146, 1.571 and 1.999 MHz at codes 0, 7 and 15 with the chaos running, 0.774 of tt at code 7. Only code 15 reached 2.0 MHz, so no code was left to spare at that end.

The kit's passives account for most of that spread (res_high_po sets Vref and the MIM capacitor sets C), and the transistors add 4 to 6%, so the range itself was widened. The fixed leg now holds 18 units instead of 20, which gives I0 = Iu (18 + code), a range of 1.83 and steps of at most 5.6%. The reference diode, its cascode and switch copies, the 10 uA copy and the ivref sink were cut from 27 to 25 fingers, so the unit is 0.4 uA and I0 stays 5.0 uA at code 7.

The multivibrator's own law was taken with the chaos block replaced by its output pair on a steady gate (a divider at 0.78 VDD), so that ia = ib = ima/2 without any chaotic or periodic motion.

| point | code 0 | code 7 | code 15 |
|---|---|---|---|
| tt, chaos running | 1.353 MHz | 2.081 MHz | 2.637 MHz |
| ss trim point, chaos running | 1.130 MHz | 1.602 MHz | 2.053 MHz |
| tt, steady pair | 1.821 MHz | 2.581 MHz | 3.486 MHz |
| ss trim point, steady pair | 1.402 MHz | 1.964 MHz | 2.645 MHz |
| ff trim point, steady pair | 2.496 MHz | 3.569 MHz | 4.781 MHz |

With the steady pair the law at tt is f = 0.111 MHz (16.4 + code) within 0.7% from code 0 to 15 (codes 0, 3, 7, 11 and 15 were run), so code 0 to 7 raises f by 1.42 against a current ratio of 1.39, and code 7 to 15 by 1.35 against 1.32. The trim points sit at 0.76 and 1.38 of tt at code 7, which uses nearly all of the range of 1.83. The rest of the pull seen with the chaos running (1.54 from code 0 to 7 at tt) comes from the chaos currents.

Tying the gates of the chaos output pair together, the first way tried to hold the chaos balanced, did not isolate the multivibrator. The chaos core keeps running and moves ima, so the period still scattered by 3 to 17%, and the mean moved with the chaos state (up to 25% at 1.62 V on ss models). Those runs were not used for the law.

At the ff trim point with the chaos running, codes 7 and 15 both gave 4.707 MHz, because the chaos is periodic there and the multivibrator locks to it.
