# Chaos oscillator, first cut

## Pair transconductance below the estimate

The degeneration resistors were first sized for a weak-inversion gm of I / (n Vt) with n = 1.3, about 29 /V. The operating point at tt gave 19.5 /V for the pair devices (w = 10 to 20 um, l = 1 um, sources near 0.3 V), so 2/gm was 50% higher than planned. The nonlinear pair's slope fell to 0.98 of the coupling conductance, below the 1 + kx needed for a negative inner slope, and the gyrator gains were low. The resistors were resized with gm/I = 19.5 /V. Note that this sets r = (2/gm) / Rn = 0.103 V / (2E - 0.103 V) for the nonlinear pair, so the half-circuit breakpoint E must be well above 50 mV to keep the slope a resistor ratio.

## Large limit cycle from a saturating gyrator

With the resized values the oscillator starts from the supply ramp but settles on a periodic cycle at 5.2 MHz with x near 1.4 V peak to peak, z near the rails and every pair saturated, instead of the double scroll. The dimensionless model with saturating gyrator pairs shows the cause. Once the z-to-y pair saturates, the gyrator no longer holds y near zero, z integrates y until it is stopped by its own loss or the rails, and this large cycle coexists with the chaotic attractor. The model reaches the chaotic attractor from a small start only when the z-to-y pair stays linear over about twice the peak z of the attractor, and the circuit lands on the large cycle even when started from its operating point. Raising that pair's tail current from 12.5 to 22.5 uA was not enough. This is open.
