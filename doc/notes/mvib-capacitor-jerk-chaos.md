# Slow frequency high with the jerk-form chaos

With the jerk-form chaos and the trim law of 18 + code, the trim_span bench gave 2.248 MHz at code 7 at tt (schematic), and the jitter bench's search chose code 5. The new chaos spends less time in one scroll than the first one, so the half periods at I0 and 3 I0 alternate more evenly and the mean period is shorter.

The eight timing capacitor units were enlarged from 14.6 to 15.5 um square, for 2.0 MHz at code 7. The passives alone move f from about 0.76 to 1.38 of tt at the two trim points, a spread of 1.82 against the trim range of 33/18 = 1.83, so 2.0 MHz is reached at both trim points only near the two ends of the code, with no code to spare.
