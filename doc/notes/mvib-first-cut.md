# Multivibrator first cut

## Saturated loads

The first loads were four pfets of 1.5/0.5 um a side with a replica of one. The slow output ran at 8.8 MHz against 2 MHz, and the drains swung by 0.25 V while the replica held 0.37 V. The replica sat in saturation at 5 uA (its current was flat beyond 0.2 V), so the loop fixed a current and not a drop, and the loads carried 4 I0 with whatever drop saturation left. The unit was cut to 0.42/0.35 um, which keeps every load in triode with a gate 0.24 to 0.94 V over the three corners.

## Timing swing smaller than Vref

With triode loads and the planned 3.5 pF, the frequency was still 4.6 MHz at tt. The capacitor voltage at switching was 0.15 V for a 0.33 V drain swing, because the off device takes over while it carries a small fraction of 4 I0, and its gate-source voltage is lower by that step than that of the on device. The law that holds is f = (I0 + Ima/2) / (4 C (Vref - dVgs)). The replica amplifier's input pair was given an 8:1 width ratio, which adds a proportional-to-absolute-temperature offset of about 0.1 V to the replica drop and partly tracks the step, and C was raised to 6.9 pF for 2.0 MHz at tt.

## Replica loop phase margin

The first stability run gave 8 degrees at tt and 4 degrees at ss_cold. The wide input device of the 8:1 pair (16/2 um) loaded the replica node, whose resistance is a few hundred kilohms, and put a second pole near 1 MHz. The pair was shortened to 1/0.5 and 8/0.5 um, the nfet mirror of the amplifier was made 1/1 um, 200 kohm res_high_po resistors degenerate the pair, and the compensation capacitor is 3 pF. The margin is now 65 degrees or more at all three corners.

## Slow start of the replica loop

With the whole compensation capacitor to VSS, vg started at 0 V after the supply ramp and the amplifier slewed it to 0.58 V only about 4 us later. Until then the loads were too strong for a drain drop larger than the gate-source step, and the core did not swing. One third of the capacitor now goes to VDD, so the ramp leaves vg near a third of the supply, and the loop settles within about 1.6 us at tt. The phase margin is unchanged because both plates are at ground for ac.
