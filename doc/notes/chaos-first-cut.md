# Chaos oscillator, first cut

## Pair transconductance below the estimate

The degeneration resistors were first sized for a weak-inversion gm of I / (n Vt) with n = 1.3, about 29 /V. The operating point at tt gave 19.5 /V for the pair devices (w = 10 to 20 um, l = 1 um, sources near 0.3 V), so 2/gm was 50% higher than planned. The nonlinear pair's slope fell to 0.98 of the coupling conductance, below the 1 + kx needed for a negative inner slope, and the gyrator gains were low.

## Large limit cycle from a saturating gyrator

With resized values the oscillator started from the supply ramp but settled on a periodic cycle at 5.2 MHz with x near 1.4 V peak to peak, z near the rails and every pair saturated. Once the z-to-y pair saturates, the gyrator no longer holds y near zero, and z integrates y until its own loss or the rails stop it. This large cycle coexists with the chaotic attractor and the ramp lands on it.

The oscillator was rebuilt fully differential, with every state on a pair of MIM capacitors and its common mode held by pfet loads whose gate follows the sensed common mode through an nfet level shift. The z-to-y pair now has a 15 uA tail and 13.4 kohm of degeneration.

## Periodic cycle at 3.96 MHz

The rebuilt oscillator first gave a clean 3.96 MHz cycle at tt. The operating point showed gm/I of 13 to 16 /V in the 4 um pair devices at 6 uA, so the nonlinear slope was 1.0 of the coupling conductance, and the loads, the sense resistors and the device gds added losses of 2 to 5 uS on each state.

The pair devices were widened to 10 um at 10 uA (gm/I 17.7 /V, 2/gm of 11 kohm), the sense resistors of y and z were lengthened to 0.93 Mohm, and Rn, Cx and Cz were swept at tt. Chaos was taken as an x swing above 0.5 V, a y swing below 0.25 V and a 0.1 V difference between two runs within 2 us of a 0.3 mV kick. The chaotic band is a narrow diagonal in (Rn, Cz): at Cx = 9.5 um square it spans Rn from 80 to 90 um of length and about one step of 0.25 um in the side of Cz. The point Rn = 87.5 um, Cz = 15.25 um is in the band at tt. The same sweep at ss_cold and ff_hot moves the band, and at the chosen point ss_cold stays in one scroll and ff_hot is close to periodic. Closing the corners needs a wider band (a nonlinearity whose slope is a resistor ratio, less loss on y and z) or a corner-tracked tail current.
