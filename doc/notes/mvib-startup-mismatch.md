# Multivibrator stopped after start-up in mismatch seeds

The start-up bench over 20 mismatch seeds at ss_cold (startup_slow_mismatch) gave no full slow edge from 3 to 5 us in 7 of the 20 seeds (4, 6, 10, 12, 14, 15 and 16), with the multivibrator extracted. The nominal ss_cold run gave 5 edges.

## Cause

In a failing seed the core stops in a state with M1 on and M2 off that is stable in DC. Node b falls until the chaos output pair's b-side device conducts backwards from the pair's tail, so b rests at about 0.3 V and its sink is fed from node a through the chaos pair instead of through the capacitor. The on load then carries i0a + i0b + ima, which is 4 I0, exactly the current the replica sets it to carry. At ss_cold the load units and the replica run saturated (a drop of 0.55 to 0.64 V against a gate overdrive near 0.3 V), so a load that falls a few percent short of 4 I0 cannot make up the difference with more drop. Its drain (da) collapses onto its source (a, 0.5 to 0.7 V), and the off device's gate-source voltage (da - b, 0.2 to 0.4 V) stays below threshold. The latch is reached both from the late replica loop after the ramp and from an ordinary first cycle, which is why a faster start alone did not cure it.

## Attempts

The first five rows are edits of the extracted netlist, run on the seven failing seeds at ss_cold.

| change | seeds that ran (of 7) |
|---|---|
| whole compensation capacitor to VSS, so vg starts at 0 V | 1 (seed 4, 4 edges) |
| load units and replica at 0.84/0.7 um, four times the area | 1 (seed 16, 1 edge) |
| i0a and i0b sinks without their cascodes, for more compliance | 0, b still rests near 0.3 V |
| 120 kohm res_high_po beside each load, four in series beside the replica | 7 (4 to 12 edges) |
| the same with 240 kohm | 6 (seed 10 stopped) |

The 120 kohm resistors were then drawn. All 20 seeds ran at ss_cold (4 to 12 edges), at tt and at ff_hot. The resistors had slowed the multivibrator alone by 8% (2.160 against 2.359 MHz at tt, 3.7% of it on the schematic and the rest from about 25 fF more on da and db), so the timing capacitor units were cut from 15.5 to 14.8 um. Drawn again, the same bench stopped in seeds 1, 16 and 19 at ss_cold and 16 and 19 at tt, so the reserve was not enough. In seed 16 at ss_cold the other drain (db) collapsed onto b while vg was still settling and stayed there. On those five runs, 80 kohm resistors alone left three stopped and 0.84/0.7 um units alone left one, while both together ran all five.

## Fix

Each load has an 80 kohm res_high_po from VDD to its drain, and the replica has four of the same resistor in series from VDD to irep, so the replica is still a quarter of one load and the drop at 4 I0 is still the replica's drop. The resistor carries about a third of 4 I0 at the drop and more as the drop grows, so a saturated load has current in reserve and da can no longer collapse. The load and replica units are 0.84/0.7 um (same ratio as before, four times the area), which halves their current mismatch in saturation. The timing capacitor units are 14.65 um, and the multivibrator alone runs at 2.370, 1.798 and 3.252 MHz at tt, ss_cold and ff_hot, against 2.359, 1.772 and 3.244 MHz before the change. The bias block is unchanged.

Drawn and extracted, every one of the 20 seeds gives 5 to 12 full slow edges from 3 to 5 us at ss_cold, 6 to 14 at tt and 8 to 18 at ff_hot, and the nominal runs give 5, 7 and 11.

## Effect on the chaos

With the final loads, the divergence bench over 20 seeds at ss_cold gives 18.7 mV in seed 10 (115.4 to 324.3 mV in the other 19), against at least 100 mV. The same seed gave 241.1 mV with the earlier loads, 249.9 mV with the 120 kohm resistors and 15.5 um capacitor units, and 178.5 mV with 120 kohm and 14.8 um, all extracted. At tt, where the row does not apply, seed 11 gives 7.5 mV against 236.6 mV with the earlier loads. Both seeds still swing x by about 300 mV, so the chaos has fallen into a cycle rather than stopped. The cause is not known yet. The seeds sit near the edge of the chaotic band, and the new loads change the multivibrator's waveform at a and b, on which the chaos output pair's drains sit. This is not mended, and chaos_divergence_mismatch is on the pending list with its figure.
