# Replica loop margin lost in the drawn multivibrator

The replica loop's phase margin at tt was 72.3 degrees with the multivibrator's schematic and 52.3 degrees with its extracted layout (48.1 at ss_cold, 60.9 at ff_hot). The layout script routed every amplifier net on a channel track across the row, so irep, pref, prep, nmir, sref, srep and atail carried 24 to 46 fF each instead of the schematic's estimated 1 fF.

## Cause

Removing parasitic capacitors one net at a time from the extracted netlist at tt showed where the phase went. The coupling of irep to nmir (7.1 fF) and to prep (6.6 fF) alone cost 12 degrees, and all of irep's capacitance 17 degrees. The replica drain is the loop's second pole. The replica pfet runs near saturation, so the node's resistance is close to a megohm, its DC gain from vg is about 20, and its pole sat near 4 MHz against a 2.4 MHz crossing. It took 31 degrees of phase at the crossing, and the amplifier's own mirror poles took 7 more.

## Attempts

All figures are from extracted netlists.

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| drawn as before | 52.3 | 48.1 | 60.9 |
| compensation raised from 3 to 4.1 pF (netlist edit) | 60.9 | | |
| 15 kohm in series with the compensation (netlist edit, old layout) | 81.1 | 79.1 | 86.0 |
| amplifier in a row of its own, with the 15 kohm resistor, drawn | 106.6 | | |
| as above, with the first load resistors of the start-up fix (120 kohm) | 104.0 | 106.6 | 100.9 |
| as drawn now, 80 kohm load resistors and 0.84/0.7 um load units | 103.7 | 106.5 | 100.5 |

A larger compensation capacitor was not kept, because it also slows vg after the supply ramp. The series resistor puts a zero near 3.5 MHz on the replica drain's pole. The amplifier's devices, the replica pfet, the replica resistors, the zero resistor and the degeneration resistors are now placed as one row of their own, ordered so that irep, prep, nmir and vamp each span only their neighbours, and irep's track no longer runs beside nmir or prep. Each inner node now carries 9 to 23 fF, and irep couples to prep by 0.9 fF and not at all to nmir. The load resistors lower the replica node's resistance, so the crossing fell to about 1.1 MHz with 43 to 44 dB of loop gain.

The replica loop has 103.7, 106.5 and 100.5 degrees at tt, ss_cold and ff_hot and 98.7 to 107.7 degrees at the nine crossings. Its gain crosses unity once and is about 30 dB below unity where its phase reaches -180 degrees. The stability bench prints the lower of the two loops, so loop_stability now follows the ring's duty loop (64.3 to 66.3 degrees at the three corners, 44.8 at the ff_cold crossing and 50.7 at sf).
