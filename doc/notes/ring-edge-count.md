# Ring bench miscounted edges

The ring bench first counted rising edges at the sampler input by integrating the positive part of deriv() of the thresholded waveform. At ss_cold it reported 144.6 MHz while the ring ran at 108 MHz.

ngspice fits a polynomial on the time scale for deriv(), and the fit fails at some points of a 1 ps grid 400 ns long (ft_polyfit failures in the log). The count was then wrong.

The bench now forms the rising crossings by comparing each sample with the one before, sets an index vector as the scale so that integ() is a plain running sum, and prints nothing when fewer than 51 rising edges are seen.
