# Chaos lost at tt and ss_cold in the extracted core

Three changes were joined in one core: the chaos oscillator drawn with long resistor pieces and simulated extracted in every bench, its output pair at w=1 l=0.5 (steered in part, for the trim steps), and the multivibrator with 80 kohm resistors beside its loads (for the replica margin and the start-up seeds). Each had held the divergence row on its own. Joined, the whole `signoff run signoff/sonchaos.toml` gave 19.6 mV at tt and 48.6 mV at ss_cold against at least 100 mV, and 427.4 mV at ff_hot. Eight of the 20 ss_cold seeds gave 4.1 to 58.2 mV. The nine crossings of the same design gave 248.7 to 402.2 mV, and the start-up bench still swings x by 269.9 to 428.4 mV at the three corners, so x oscillates but follows a near-periodic orbit at tt and ss_cold.

## Output pair sweep

Divergence bench at the three corners, nominal devices, multivibrator and chaos oscillator extracted except where noted:

| output pair | tt | ss_cold | ff_hot |
|---|---|---|---|
| w=4 l=0.5 (fully steered) | 319.8 | 13.8 | 410.6 |
| w=2 l=0.5 | 83.9 | 196.4 | 224.6 |
| w=2 l=1 | 205.0 | 43.4 | 334.9 |
| w=1 l=0.5, kept | 19.6 | 48.6 | 427.4 |
| w=1 l=0.5, chaos from its schematic | 294.1 | 206.8 | 376.0 |

No pair size holds all three corners with the chaos extracted, and the schematic holds them with the kept pair. The outcome moves by an order of magnitude between neighbouring sizes, so the extracted chaos sits near the edge of its band at these points.

## Output pair headroom

A start-up run at tt of the same core with its inner nodes saved gives, from 4 to 5 us, x at 1.414 V on average (1.508 V at most), the output pair's tail (ima) at 0.532 to 0.541 V, and a and b swinging from 0.71 to 1.26 V. The kept pair's gate-source voltage is about 0.88 V, near 0.35 V above threshold by estimate, while at each low of a and b its drain sits only about 0.17 V above its source, so the pair leaves saturation there. There the multivibrator's swing modulates the steered current and the tail, and the tail reaches x through the pair's gate. A cascode on the pair has no room between the tail and the lows of a and b.

## Folded output

Two study runs folded the pair's currents through pfet mirrors and nfet mirrors into a and b (four devices a side at w=4 l=1), so the pair's drains sit a pfet diode below VDD. With the w=1 pair the folded chaos block passes its own DRC and LVS (signoff/sonchaos_chaos.toml). These runs were made on scratch copies and are not in the design. Divergence bench, both blocks extracted:

| output | tt | ss_cold | ff_hot | 20 ss_cold seeds |
|---|---|---|---|---|
| pair w=1 l=0.5, folded | 92.7 | 145.3 | 285.3 | 0.1 to 327.6, 7 under 100 |
| pair w=2 l=0.5, folded | 223.8 | 196.1 | 282.8 | 1.0 to 255.4, 10 under 100 |

Folding lifts the nominal corners, with the w=2 pair above 100 mV at all three, but the seeds still fail about as often as without it. So the coupling from a and b is only part of the cause, and the chaotic band of the extracted block is too narrow for the mismatch at ss_cold.

## Longer window

A study copy of the divergence bench ran both core runs to 12 us after the kick (present design, both blocks extracted, nominal devices) and printed the largest x difference in each window after the kick:

| window after the kick (us) | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 | 6 to 8 | 8 to 10 | 10 to 12 |
|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | 6.6 | 18.6 | 19.6 | 331.1 | 364.8 | 369.4 | 218.1 | 326.3 | 249.6 |
| ss_cold (mV) | 1.4 | 38.8 | 48.6 | 178.3 | 145.9 | 199.2 | 270.4 | 250.7 | 239.5 |

The difference grows to the attractor's size one microsecond after the row's window closes and stays there, so the extracted core is chaotic at both corners and not periodic. It diverges too slowly for the row, which asks the kick to grow a hundredfold within 3 us (an e-folding time of 0.65 us at most), where the core needs 3 to 4 us to grow it two- to three-hundredfold at tt.

## Smaller state capacitors

A faster chaos grows a kick sooner in time, so three study copies drew every x, y and z state capacitor unit smaller at the same unit counts (a stays 4/13), each laid out and extracted, through the divergence bench (scratch copies, not in the design):

| state capacitor unit | tt | ss_cold | 20 seeds (where run) |
|---|---|---|---|
| 6 x 6 um, kept | 19.6 | 48.6 | ss_cold: 8 under 100 |
| 5 x 5 um | 156.2 | 20.9 | ss_cold: 3.6 to 320.6, 3 under 100; tt: 0.5 to 400.3, 5 under 100 |
| 4 x 4 um | 51.5 | 133.4 | |
| 3 x 3 um | 0.9 | 0.4 | |

The jitter bench at tt with the 5 x 5 um unit gave a slow period sigma of 15.66% of the period (15.04 fast periods, code 5), against 12.26% with the kept unit, so a faster chaos also deepens the jitter. The divergence figure still moves from pass to fail between neighbouring sizes and corners, and the 3 x 3 um unit, where the tracks are a large part of each state capacitance, settles into a cycle. None of these holds both corners and the seeds, and the design keeps the 6 x 6 um unit.

## Cause and fix

The cause is not established, though the longer window shows a chaotic core that diverges too slowly for the row's window rather than a periodic one. The chaos oscillator's wiring (2.03 pF across its resistor chains) loads the integrators, and the output pair's gate-drain capacitance and the ia and ib tracks carry the multivibrator's edges on a and b back into x once per half period. Either can pull the attractor into a periodic window, and a periodic kick at the slow frequency favours one. The next step is a band sweep (`make chaos-band`) of the extracted block, with the folded output, to find how far its main parameter sits from the band's edges at ss_cold, and then a core whose band is wider than the mismatch moves it. chaos_divergence and chaos_divergence_mismatch are on the pending list with these figures.
