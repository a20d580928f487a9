# Duty loop trim and margin

## Threshold trim on a ramp

The first trim was an inverter on the cell 3 node with extra pull-up and pull-down legs switched by the control voltage. The node swings only from about 0.45 to 1.5 V at tt, because it turns before it reaches a rail, and the trim inverter switched late on its slow input. The duty at fast stayed at 33% with the control voltage at 0 V. The output stage is now a steered stage of its own whose rise is set by a fixed 10 uA and whose fall is set by an nfet driven by vctl, so the loop moves one edge over a range of several hundred picoseconds.

## Plant gain and second poles

With that nfet at 1/0.5 um in weak inversion the gain from vctl to the mean of fast was 4.3 V/V, and the loop had no phase margin at a 7 MHz crossing. The nfet is now 1/1 um in strong inversion, which gives 0.84 to 0.95 V/V over the corners. The pfet mirror of 4/4 um put a pole near 4 MHz, so it was cut to 2/2 um (pole near 30 MHz, about 2 mV of offset sigma referred to the input). The average filter is two sections of 5 ns, and the 1.35 pF compensation capacitor puts the crossing near 2 MHz with about 72 degrees.

## Local loop in the ac test

The first ac test drove fast from the plant source through 10 ohm. At the operating point the ring's output chain is biased in its high-gain region, and its current into fast closed a second loop inside the ring that the break did not open, so the measured plant gain was 0.005 instead of 0.95 at ff_hot. The plant source now drives fast through 1 mohm, which makes that path negligible.

## Slew from a rail and trim range at 1.62 V

With the 1/1 um trim device and 1.35 pF, some mismatch seeds at ss_cold found an operating point with vctl at VDD, and the amplifier slewed down at about 0.9 V/us, so the duty was still 52 to 56% when the bench measured it. A 0.5/2 um trim device halves the loop gain, which let the capacitor be halved for twice the slew at the same crossing, and the bench now measures after 520 ns. That device needed vctl above the amplifier's reach at ss, 1.62 V, 85 C (48.7%), so it was widened to 1/2 um. With it one seed of 20 at ss_cold still reads 51.1%, which points to a start that has not settled by 520 ns.
