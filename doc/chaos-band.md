# Chaos band

The chaos oscillator solves the jerk equations x' = y, y' = z, z' = -a (x + y + z - sgn x) in transconductor-C form. Every transconductor is the same degenerated unit pair, so the main parameter a is the ratio of the x (and y) state capacitance to the z state capacitance, 4 units over 13 units of MIM, a = 4/13. The band is measured by scaling the z capacitors of a copy of the schematic so that a moves from 0.85 to 1.15 of its value, and running each copy through the divergence bench at tt, ss_cold and ff_hot. A point holds where the divergence figure is at least 100 mV.

The table was made on the schematic with `make chaos-band`, which writes its copies and scratch configurations under build/chaos_band/.

On the drawn block (`make chaos-band BAND_ARGS=drawn`) capacitance cannot be taken away, so a point below 1 adds (1/k - 1) C_z to z and zb and a point above 1 adds (k - 1) C_x to x, xb, y and yb, as ideal bench capacitors in a copy of the core deck under build/chaos_band/drawn/. C_x and C_z are the chaos_alone ac figures of each corner. The kick of the divergence bench is a fixed charge, so it moves x by about 1/k of its size above 1 (0.87 mV at 1.15 on the drawn block at tt). A point holds there where growth_per_us is at least 1.6.

```
nominal a = 0.3077 (Cx / Cz, 4 and 13 units)

| factor | a | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.85 | 0.262 | 293.7 | 228.3 | 414.1 |
| 0.90 | 0.277 | 272.3 | 185.8 | 106.8 |
| 0.95 | 0.292 | 225.4 | 223.2 | 366.6 |
| 1.00 | 0.308 | 257.5 | 201.9 | 435.8 |
| 1.05 | 0.323 | 316.3 | 168.7 | 361.7 |
| 1.10 | 0.338 | 300 | 219 | 391.3 |
| 1.15 | 0.354 | 92.3 | 258.3 | 400.4 |

tt: chaotic at 0.85, 0.90, 0.95, 1.00, 1.05, 1.10
ss_cold: chaotic at every factor from 0.85 to 1.15
ff_hot: chaotic at every factor from 0.85 to 1.15
```

The table was made with the z state at 13 units (a = 4/13). The chaos block was its schematic. The sweep ran while the multivibrator and bias were being replaced by their present versions (Schmitt output, trim law of 18 + code), so some of its points used the first circuit's multivibrator; it has not been repeated since. The band holds at every point at ss_cold and ff_hot, and at every point at tt but the highest, a = 0.354, which gave 92.3 mV.

The first choice, a = 1/3 (z on 12 units), gave this table with the same script:

| factor | a | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.85 | 0.283 | 286.2 | 125.3 | 375.4 |
| 0.90 | 0.300 | 260.6 | 204.4 | 348.9 |
| 0.95 | 0.317 | 259.7 | 304.9 | 337.7 |
| 1.00 | 0.333 | 333.2 | 31.7 | 378.3 |
| 1.05 | 0.350 | 314.1 | 203 | 319.1 |
| 1.10 | 0.367 | 268.9 | 122.9 | 253.7 |
| 1.15 | 0.383 | 301.5 | 150.3 | 12.1 |

At ss_cold its nominal point gave 31.7 mV, because the difference between the two runs grew to about 25 mV within a microsecond of the kick and then stayed near that size, and at ff_hot a = 0.383 was a periodic window (12.1 mV). The z state was moved to 13 units for that reason (doc/notes/chaos-jerk-form.md).
