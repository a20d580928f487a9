# Negative multivibrator delay

The multivibrator is fitted from two runs alone, both sinks at 2 I0 of code 0 and of code 15, as T = 2 Q / I + 2 td. At tt this gave Q = 2.25 pC and td = -13 ns. A negative delay cannot be waited for, and the first model refused it. The period falls faster than 1/I because the switching point moves with the current (the pair's gate-source voltage and the replica's drop both change with the code).

The model keeps the fitted form. A positive td is waited after the charge reaches Q. A negative td lowers the switching charge by |td| times the present capacitor current, which gives the same half period Q / I + td at a steady current.
