# Sign stage of the model without its delay

The first fit took the sign term as tanh((x - offset) / width) of the present x, with the offset and width from the sign sweep. At tt the x and y equations were fitted to 0.03% and 0.01% of their derivatives' variance, but the z equation left 5.5% unexplained, and its coefficients moved by up to 30% when the width was changed between 5 and 20 mV. The sweep is a dc run, so it cannot show that the gain stage's resistor loads and the steered pair's nodes take time to follow x.

Delaying the sign term brought the z residual down, and the form was chosen by the residual of the tt run. An instant stage gave 5.5%, one first-order lag at best 1.0% (10 ns), two or three equal lags 0.5%, and a pure delay 0.2% at 9.2 ns. The fit now searches the delay on the z residual (golden section from 0.1 to 30 ns), and the model keeps a history of x and reads it at the delay by linear interpolation. With the delay in place, kzz rose from 9.9e6 to 17.5e6 per second, so the delay matters to the dynamics and not only to the residual.

## Delay shorter than the step

With the faster sign stage of revision 3 the fit found a delay of 0.515 ns at tt (jitter bench on the chaos schematic), and the model stopped with "the sign delay is outside one step to the history length", because its history is read at whole steps of 1 ns and a delay under one step would read x ahead of the step being taken. A delay shorter than the step is now read back along x's own slope, sign(x - delay dx/dt) at each Runge-Kutta stage, which is exact to first order while the delay stays well inside the time unit (the sign bench keeps it under 5%). The history is still used for longer delays.
