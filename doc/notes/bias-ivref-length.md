# Untrimmed 5 uA sink came out 9% high

The ivref sink was first drawn as the reference fingers at twice their length (54/12 against 54/6), expecting half of the 10 uA reference. It gave 5.46 uA at tt.

The reference units run in moderate inversion, where the current does not scale as 1/L, and the effective length differs from the drawn one.

The length was raised to 13 um, which gives 5.05 uA at tt, 5.10 uA at ss_cold and 5.00 uA at ff_hot.
