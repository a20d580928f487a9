# Chaos band

The chaos oscillator solves the jerk equations x' = y, y' = z, z' = -a (x + y + z - sgn x) in transconductor-C form. Every transconductor is the same degenerated unit pair, so the main parameter a is the ratio of the x (and y) state capacitance to the z state capacitance, 4 units over 12 units of MIM, a = 1/3. The band is measured by scaling the z capacitors of a copy of the schematic so that a moves from 0.85 to 1.15 of its value, and running each copy through the divergence bench at tt, ss_cold and ff_hot. A point holds where the divergence figure is at least 100 mV.

The table was made on the schematic with `make chaos-band`, which writes its copies and scratch configurations under build/chaos_band/.

```
nominal a = 0.3333 (Cx / Cz, 4 and 12 units)

| factor | a | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.85 | 0.283 | 286.2 | 125.3 | 375.4 |
| 0.90 | 0.300 | 260.6 | 204.4 | 348.9 |
| 0.95 | 0.317 | 259.7 | 304.9 | 337.7 |
| 1.00 | 0.333 | 333.2 | 31.7 | 378.3 |
| 1.05 | 0.350 | 314.1 | 203 | 319.1 |
| 1.10 | 0.367 | 268.9 | 122.9 | 253.7 |
| 1.15 | 0.383 | 301.5 | 150.3 | 12.1 |

tt: chaotic at every factor from 0.85 to 1.15
ss_cold: chaotic at 0.85, 0.90, 0.95, 1.05, 1.10, 1.15
ff_hot: chaotic at 0.85, 0.90, 0.95, 1.00, 1.05, 1.10
```

The band holds at every point at tt. Two points miss, one at each extreme corner. At ss_cold the nominal point gives 31.7 mV because the difference between the two runs grows to about 25 mV within a microsecond of the kick and then stays near that size for the rest of the window, so divergence is slower there than the 2 us the bench allows. At ff_hot, a = 0.383 is a periodic window (12.1 mV). A wider probe with the same script's method, with an earlier capacitor unit, found ff_hot and ss_cold chaotic from a = 0.28 to 0.40 and ff_hot periodic at 0.42 and 0.44, so the upper edge of the band at ff_hot sits near 0.40.
