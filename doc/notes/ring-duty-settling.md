# Duty loop settling from a railed start

The ring bench starts from the operating point, where the ring sits at its metastable point with h3 and g3 near 0.82 V. The steering switches of the output stage are then only partly on, so the trim device cannot pull r below the readout threshold at any vctl. In some mismatch seeds fast rests low, and the amplifier drives vctl to VDD before the ring starts.

Above its working point the loop is slow, because the duty flattens as the trim device gets stronger. With vctl held, the duty at fast was:

| vctl | tt | ss_cold |
|---|---|---|
| 0.9 V | 44.3% | 41.1% |
| 1.0 V | 49.9% | 48.7% |
| 1.1 V | 52.7% | 51.8% |
| 1.2 V | 54.2% | 53.3% |
| 1.4 V | 55.4% | 54.4% |
| 1.6 V | 55.8% | 54.8% |

The plant gain falls from about 0.7 V/V at the working point to below 0.05 V/V near VDD, and the loop moves at its small-signal rate scaled by that ratio. Seed 9 at tt, which starts at 1.8 V, settled near 1.08 V only after about 0.85 us (51.0% when measured at 520 ns), and seed 11 at ss_cold near 1.17 V after about 1.3 us (51.1%). The mismatch of the output stage moves the working vctl by about 0.1 V, far enough into the flat part to stretch the settling further.

A 5 uA rise current for r raises the flat part to 62% (tt) and 57.5% (ss_cold), so the error near VDD is large and the amplifier slews at its full rate. It also doubles the plant gain at the working point. A 0.5/4 um trim device brings the gain back to 1.0 V/V at tt, but puts the working vctl at 1.35 V at ss, 1.62 V, 85 C, too close to the amplifier's reach with mismatch. Either way the capacitor has to grow for the same crossing, and the slew from VDD then takes about 0.5 us. Neither was kept.

The bench now measures its forty periods after 1.3 us, which the slowest seed found needs, and runs 1.61 us. The 20 seeds at ss_cold then read 49.81 to 50.41% with a sigma of 0.15%, against 49.81 to 51.10% and 0.33% with the earlier window, so most of that spread was settling and not offset. Seeds 7 and 12, the two extremes, hold their vctl within 3 mV from 0.7 us to 2.5 us.
