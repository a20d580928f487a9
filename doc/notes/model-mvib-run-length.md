# Multivibrator run too short at the ss trim point

The multivibrator runs of the fit first kept the 12 us of the plain multivibrator bench and took ten periods after 4 us. With the ss models at 1.8 V and 27 C, code 0 without the chaos runs slower than 1.375 MHz, so the run held 10 rising edges where 11 were needed and the model bench stopped at ss_cold. The runs are now 20 us long, which holds ten periods down to 0.7 MHz.
