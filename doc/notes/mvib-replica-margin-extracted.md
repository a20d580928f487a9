# Replica loop margin lost in the drawn multivibrator

The replica loop's phase margin at tt was 72.3 degrees with the multivibrator's schematic and 54.2 degrees with its extracted layout. At ss_cold the extracted loop gain crosses unity only near 8.4 MHz with a phase of -226 degrees, so the bench prints -46.2 degrees. The schematic's estimated wire loads gave the amplifier's inner nodes about 1 fF each. The drawn block puts 24 to 46 fF on each of them (irep, pref, prep, nmir, sref, srep, atail), because the layout script routes every net on a channel track across the row, and it couples those tracks to the switching drains.

This is not mended. The amplifier's devices must be drawn as one group with short local wiring, away from da, db, a and b, and the margin checked again at every corner. loop_stability is on the pending list with its figures.
