# Duty loop trim and margin

## Threshold trim on a ramp

The first trim was an inverter on the cell 3 node with extra pull-up and pull-down legs switched by the control voltage. The node swings only from about 0.45 to 1.5 V at tt, because it turns before it reaches a rail, and the trim inverter switched late on its slow input. The duty at fast stayed at 33% with the control voltage at 0 V. The output stage is now a steered stage of its own whose rise is set by a fixed 10 uA and whose fall is set by an nfet driven by vctl, so the loop moves one edge over a range of several hundred picoseconds.

## Plant gain and second poles

With that nfet at 1/0.5 um in weak inversion the gain from vctl to the mean of fast was 4.3 V/V, and the loop had no phase margin at a 7 MHz crossing. The nfet is now 1/1 um in strong inversion, which gives 0.84 to 0.95 V/V over the corners. The pfet mirror of 4/4 um put a pole near 4 MHz, so it was cut to 2/2 um (pole near 30 MHz, about 2 mV of offset sigma referred to the input). The average filter is two sections of 5 ns, and the 1.35 pF compensation capacitor puts the crossing near 2 MHz with about 72 degrees.

## Local loop in the ac test

The first ac test drove fast from the plant source through 10 ohm. At the operating point the ring's output chain is biased in its high-gain region, and its current into fast closed a second loop inside the ring that the break did not open, so the measured plant gain was 0.005 instead of 0.95 at ff_hot. The plant source now drives fast through 1 mohm, which makes that path negligible.
