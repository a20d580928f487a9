# Chaos band

The chaos oscillator solves the jerk equations x' = y, y' = z, z' = -a (x + y + z - sgn x) in transconductor-C form. Every transconductor is the same degenerated unit pair, so the main parameter a is the ratio of the x (and y) state capacitance to the z state capacitance, 4 units over 9 units of MIM by count (0.444). `make chaos-band` moves a from 0.85 to 1.15 of its value and runs the divergence bench at each point, and a point holds where growth_per_us is at least 1.6.

On the drawn block (`make chaos-band BAND_ARGS=drawn`) capacitance cannot be taken away, so a point below 1 adds (1/k - 1) C_z to z and zb and a point above 1 adds (k - 1) C_x to x, xb, y and yb, as ideal bench capacitors in a copy of the core deck under build/chaos_band/drawn/. C_x and C_z are the chaos_alone ac figures of each corner. Each kick's rate starts from its own measured size. On the schematic (`make chaos-band`) the z capacitors of a copy of the schematic are scaled instead.

## Drawn block

Run at 8357dd3 with `tclsh scripts/chaos_band.tcl drawn --corners tt --jobs 2`, the chaos oscillator from its extracted layout (layout/chaos.tcl) and the multivibrator extracted, in 27.3 minutes of wall time beside a whole CI run. The ac run gave C_x = 364.5 fF and C_z = 760.5 fF, so the drawn a is 0.4793, 7.8% above the unit count (the stray rows of signoff/sonchaos_chaos.toml).

| factor | a | added | growth_per_us | x_divergence_mv |
|---|---|---|---|---|
| 0.85 | 0.4074 | 134.2 fF on z, zb | 5.431 | 365.3 |
| 0.90 | 0.4314 | 84.5 fF on z, zb | 6.791 | 291.5 |
| 0.95 | 0.4553 | 40.0 fF on z, zb | 5.220 | 268.7 |
| 1.00 | 0.4793 | none | 5.697 | 278.3 |
| 1.05 | 0.5033 | 18.2 fF on x, xb, y, yb | 5.392 | 252.7 |
| 1.10 | 0.5272 | 36.5 fF on x, xb, y, yb | 4.824 | 267.3 |
| 1.15 | 0.5512 | 54.7 fF on x, xb, y, yb | 4.251 | 268.8 |

Every point holds at tt, from a = 0.4074 to 0.5512. The run's last line read "no held range around 1.00" because the script looked up the nominal factor by a glob match; the lookup was corrected after the run, and the table above is the run's own. ss_cold and ff_hot were not run on the drawn block.

## Earlier circuit

The second circuit (a = 4/13, sense resistors, schematic) was swept by the divergence figure of one kick at tt, ss_cold and ff_hot and held at 20 of its 21 points; that sweep no longer describes the present block.
