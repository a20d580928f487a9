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
| as above, with the load resistors of the start-up fix | 104.0 | 106.6 | 100.9 |

A larger compensation capacitor was not kept, because it also slows vg after the supply ramp. The series resistor puts a zero near 3.5 MHz on the replica drain's pole. The amplifier's devices, the replica pfet, the replica resistors, the zero resistor and the degeneration resistors are now placed as one row of their own, ordered so that irep, prep, nmir and vamp each span only their neighbours, and irep's track no longer runs beside nmir or prep. Each inner node now carries 6 to 19 fF. The load resistors halve the replica node's resistance, so the crossing fell to about 1.2 MHz with 44 to 45 dB of loop gain.

With the timing capacitor trimmed afterwards, the replica loop has 104.0, 106.6 and 100.9 degrees at tt, ss_cold and ff_hot and 98.5 to 108.2 degrees at the nine crossings, and its gain stays at least 25 dB below unity where its phase reaches -180 degrees. The stability bench prints the lower of the two loops, so loop_stability now follows the ring's duty loop.
