# Sonchaos

Sonchaos is a SKY130 hard macro that gives a processor's key-generation unit raw random bits at 2 Mbit/s. A source-coupled multivibrator runs near 2 MHz, and the output pair of a third-order chaotic oscillator steers a current into its timing capacitor nodes, so its period jitters by many periods of a current-starved ring oscillator near 190 MHz. Each rising edge of the multivibrator output samples the ring in a kit flip-flop, and the bit is handed to the 50 MHz system clock. ngspice adds no noise in a transient, so every bit in the simulations below owes its value to deterministic chaos, and the entropy claim rests on the chaos alone.

```
 iref -> bias --+-- a, b sinks, irep (trimmed, trim0..3) ----------------------------+
                +-- ich, ima -> chaos (gm reference, jerk form) -- output pair ---> A, B of mvib -> comparator -> Schmitt -- slow --+
                +-- iring -> ring (3 steered cells) -> output stage + duty loop -- fast ------------------> D   sampler           |
                                                                                                                CLK <------------+
 clk, rst_n, count_start -> logic: slow synchroniser, bit capture, period counter (reserved) -> rnd, rnd_valid
```

The chaos oscillator solves the jerk equations x' = y, y' = z, z' = -a (x + y + z - sgn x) with five identical source-degenerated nfet pairs and MIM state capacitors. Every tail is mirrored from a beta-multiplier reference inside the block whose resistor is the same res_high_po as the degeneration, so gm R is fixed and every coefficient is a ratio of like devices: a is the x over the z capacitance (4 over 13 units, 0.308), and the sign term is a fully steered pair behind a resistor-loaded gain stage. The multivibrator's loads are triode pfets held by a replica loop, its trimmed sinks follow I0 = Iu (18 + code), and its comparator drives a Schmitt trigger and two inverters, so slow rises in about 0.05 ns. The ring is three cells whose starve currents are steered between the stage node and the opposite rail, and a duty loop compares the average of the sampler's D pin with VDD/2 and trims one edge of the output stage.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under spice/. The chaos oscillator and the multivibrator are drawn by layout/draw.tcl with Magic's device generators and simulated from their extracted netlists in every bench. The bias generator and the ring are simulated from their schematics with estimated wire loads (spice/wires/). The logic is SystemVerilog in rtl/, mapped by Yosys to sky130_fd_sc_hd and written as a SPICE netlist of kit cells for the benches.

## Results

Every figure below is from the whole `signoff run signoff/sonchaos.toml` at the three corners, with the multivibrator from its extracted layout and the bias, chaos oscillator and ring from their schematics (the chaos oscillator without wire loads, see doc/notes/macro-extracted-chaos-time.md). The jitter bench's trim code comes from its search at the corner's trim point. Limits are the specification's, except the rows marked as the project's own.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| trim code chosen at 1.8 V, 27 C | 9 | 15 | 3 | |
| slow mean frequency, trimmed (MHz) | 1.970 | 1.925 | 2.136 | 1.7 to 2.3 |
| slow mean frequency at code 7 (MHz) | 1.926 | 1.393 | 2.549 | printed |
| drift with the code held (%) | -2.36 | 0.70 | -2.63 | within 9 (plan) |
| slow period sigma (% of the period) | 17.8 | 16.7 | 21.0 | 12 to 20 at tt (plan) |
| code 7 over code 0, 64 periods each (own row) | 1.207 | 1.258 | 1.468 | 1.24 to 1.50 |
| code 15 over code 7, 64 periods each (own row) | 1.426 | 1.341 | 1.313 | 1.20 to 1.45 |
| slow period sigma (fast periods) | 17.13 | 13.80 | 19.14 | at least 6 |
| fast to slow ratio | 96.5 | 82.8 | 91.4 | at least 50 (stretch 75 at tt) |
| ring frequency (MHz, own row) | 190.0 | 159.4 | 195.1 | 150 to 300 |
| ring duty at the sampler D pin (%) | 50.105 | 50.087 | 50.123 | 49 to 51 |
| ring duty over 20 seeds (%) | | 49.812 to 50.408 | | 49 to 51 |
| chaos x peak to peak, 4 to 5 us (mV) | 384.7 | 291.4 | 415.4 | at least 100 |
| rail-to-rail slow edges, 3 to 5 us | 7 | 5 | 10 | at least 2 |
| rail-to-rail slow edges over 20 seeds (own row) | | 0 in 7 seeds | | at least 2 |
| x divergence after a 1 mV kick (mV, own row) | 325.3 | 281.1 | 369.9 | at least 100 |
| x divergence over 20 seeds (mV, own row) | | 121.6 to 318.3 | | at least 100 |
| replica loop phase margin (deg) | 52.3 | 48.1 | 60.9 | at least 60 |
| duty loop phase margin (deg) | 64.3 | 66.3 | 65.4 | at least 60 |
| minority bits, whole macro (bits sampled) | 8 (18) | 7 (15) | 9 (27) | at least 3 |
| macro supply current (uA) | 278.1 | 241.6 | 350.1 | at most 500 at tt |

Each macro run (15 us) took about 30 CPU minutes in this run, one core a corner, so its `minutes` is 90.

The open rows stand in signoff/pending with their figures and reasons. The nine crossings (ss 1.62 V 85 C, ff 1.62 V 85 C, ff 1.98 V -20 C, sf, fs, both trim points, and ss_cold and ff_hot with the passives opposite) are run whole by signoff/sonchaos_crossings.toml, and every figure of that run is in doc/crossings.md. There the start-up, divergence, ring duty and ring frequency rows hold at every crossing, and the replica loop's margin (44.8 to 57.7 deg) and three of the low trim steps miss.

The two drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, whose benches simulate the extracted netlists:

| block | area | block bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sonchaos_chaos | 46,897 um2 | x peak to peak, bench currents (mV) | 390.3 | 150.2 | 413.6 |
| sonchaos_mvib | 19,075 um2 | frequency, bench currents of code 7 (MHz) | 2.359 | 1.772 | 3.244 |

The sign stage's 10 to 90% transition (sign bench, chaos schematic) is 13.8%, 15.1% and 13.0% of its step at tt, ss_cold and ff_hot, above the 10% of the plan; the chaos band sweep (doc/chaos-band.md) holds 20 of its 21 points.

![macro run at tt](doc/macro_tt.png)

The macro transient above (`make sim`) shows the attractor of the chaos states after start-up, the jittered slow output and the captured bits with their rnd_valid pulses. It was made with the first circuit and has not been remade for this one.
## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference current into the macro |
| clk | input | 50 MHz system clock |
| rst_n | input | reset, asserted low asynchronously, released on clk |
| trim0 to trim3 | input | slow frequency trim code, I0 = Iu (18 + code), I0 = 5 uA at code 7 |
| rnd | output | last sampled bit, in the clk domain, reset to 0 |
| rnd_valid | output | one clk cycle high for each new bit |
| count_start, count0 to count10, count_done | input, output | period counter, reserved (the outputs are tied low) |

## Benches

The benches share one core deck, benches/core.cir (bias, chaos and multivibrator as the top joins them, with the sampler and synchroniser loads on slow). The command benches build their runs from it in benches/core.tcl.

| bench | kind | content |
|---|---|---|
| ring | deck | bias, ring, output stage and duty loop loaded by the sampler flip-flop, 40 periods after 1.3 us of settling |
| startup | deck | core from a 1 us supply ramp through 1 ohm, 5 us |
| stability | command | the replica loop opened at its amplifier output (ac, core), and the duty loop opened at its amplifier (a transient for its operating point and plant gain, then ac, bias and ring); prints the lower margin |
| divergence | command | two core runs at code 7, one with x moved by about 1 mV at 5 us |
| trim_span | command | 4 + 64 slow periods at codes 0, 7 and 15 |
| jitter | command | a ring run, the trim search on transistors at 1.8 V and 27 C with the corner's models, then 4 + 64 slow periods at the corner at the chosen code |
| macro | deck | whole macro with the logic netlist, 50 MHz clock through 50 ohm, 15 us |
| sign | deck | the chaos block's sign stage, x swept with y and z held (run by hand, no row) |
| mvib_alone, chaos_alone | deck | each drawn block alone on bench currents, in its own configuration of kind analog |

The jitter bench's search is provisional: it stands in for the search on the model, which is not built yet. It measures code 7, predicts the code nearest 2.0 MHz from the law f proportional to 18 + code, and measures that code and its neighbour towards 2.0 MHz.

## Layout

layout/draw.tcl draws a block from its schematic with Magic's device generators. Devices stand in rows, each mosfet in its own guard ring, and every terminal rises on metal2 to a metal3 track of its net in a channel above its row; nets that leave a row join through metal2 columns on the right. The multivibrator's cross-coupled pair is drawn ABBA with a dummy at each end, and each of the chaos oscillator's transconductors is one group (tail, device, degeneration, device, tail) with the reference resistor's pieces inside one degeneration resistor. Resistors are chains of straight pieces joined by metal1 straps, because the generator's serpentine extracts to another length. `make layout` writes build/layout/BLOCK/BLOCK.gds.

![chaos oscillator](doc/layout_chaos.png) ![multivibrator](doc/layout_mvib.png)

## Use

`make sim` installs gnuplot if it is missing, builds the logic netlist and the layouts, runs the macro bench at tt and writes doc/macro_tt.png. `make test` builds everything from source, prints the pending list, runs `signoff run` on every configuration in signoff/ and runs the Tcl tests of the measurement code.

```
make sim
make test
```

Other targets: `make crossings` runs the crossings configuration and writes doc/crossings.md, and `make chaos-band` sweeps the chaos oscillator's a from 0.85 to 1.15 of its value at tt, ss_cold and ff_hot on the schematic.

The project needs `signoff`, the sign-off command of this machine image, together with ngspice, Magic, KLayout, Yosys (with read_slang) and the sky130A PDK under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the pending list is empty the verdict is SIGNOFF OPEN at best.

## Documents

doc/design_review.rst holds the review of the plan and of its revision 2, with the test that covers each finding. doc/chaos-band.md holds the chaos band sweep and doc/crossings.md the figures of the crossings. doc/notes/ holds a short note on each design failure met so far, with its cause and fix.
