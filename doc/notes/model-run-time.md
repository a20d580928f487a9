# Model run time

The first model evaluated the saturation of each transconductor with tanh, three sign-stage terms and the steering in every RK4 step, sixteen tanh calls a step. At a 1 ns step it ran 340 s per second of circuit time, so the 100 blocks (about 1.1 s of circuit time) would have taken over six CPU minutes.

The fit's search for the saturation width ends at its upper bound (10 V against a swing of 0.2 V) at tt, so the degenerated pairs stay linear over the swing. The fit writes such a width as zero and the model then skips the tanh. The sign term at the end of a step is the one at the start of the next, so it is kept. Three tanh calls a step remain, and the model runs about 136 s per second of circuit time on one core (70 s for each run of 50 blocks in the tt bench).

Halving the step from 1 ns to 0.5 ns moved the slow period sigma over 20,000 periods from 79.06 to 79.48 ns (start state 1) and 79.07 to 79.26 ns (start state 2), and the mean frequency by under 0.1%, so the bench keeps 1 ns.

One model bench at tt (`signoff sim signoff/sonchaos.toml model --corner tt`) took 140.7 CPU seconds in the model (two runs of 50 blocks side by side, user and system time from /usr/bin/time), 371.6 CPU seconds in all of its children (ngspice and the model, from the kernel's account of the bench process) and 320.8 s of wall time.
