# Ring bench miscounted edges

The ring bench first counted rising edges at the sampler input inside the deck, by integrating the positive part of deriv() of the thresholded waveform. At ss_cold it reported 144.6 MHz while the ring ran at 108 MHz.

ngspice fits a polynomial on the time scale for deriv(), and the fit fails at some points of a 1 ps grid 400 ns long (ft_polyfit failures in the log). The count was then wrong.

The deck now only writes v(fast), and the post script takes the period and duty from interpolated VDD/2 crossings with the tested measurement procedures. It fails when fewer than 51 rising edges are seen.
