# Ring bench window too short at ss_cold

The ring bench ran for 420 ns, which holds 51 rising edges only above about 121 MHz. At ss_cold the ring runs at 106 to 112 MHz, so the bench printed no figure and the jitter bench, which reuses it, stopped. The run is now 700 ns long, which holds 51 edges down to 73 MHz.
