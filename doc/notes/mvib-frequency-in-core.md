# Multivibrator slow in the core

The multivibrator's own bench had given 1.98 MHz at code 7 and tt with 6.9 pF. In the first jitter run of the whole core it ran at 0.95 MHz, so 64 periods did not fit the run.

Three runs separate the causes. With ideal 5 uA sources on every pin the multivibrator ran at 1.49 MHz, with the real bias and the chaos output pair held balanced (x tied to xb) at 1.37 MHz, and with the chaos running at 0.99 MHz. The block bench's 1.98 MHz figure was not kept with its deck, and the difference from 1.49 MHz was not traced. The step from balanced to running chaos is expected. The chaos dwells in one scroll for several slow periods, so one half period is timed by I0 and the other by 3 I0, and the period is up to a third longer than with I0 + Ima/2 on both sides.

The timing capacitor was cut from 8 x 0.87 pF to 8 x 0.44 pF (14.6 um square), which gives 2.12 MHz at tt with the chaos running.
