# Sonchaos

Sonchaos is a SKY130 hard macro that gives a processor's key-generation unit raw random bits at 2 Mbit/s. A source-coupled multivibrator runs near 2 MHz, and the output pair of a third-order chaotic oscillator steers a current into its timing capacitor nodes, so its period jitters by many periods of a current-starved ring oscillator near 190 MHz. Each rising edge of the multivibrator output samples the ring in a kit flip-flop, and the bit is handed to the 50 MHz system clock. ngspice adds no noise in a transient, so every bit in the simulations below owes its value to deterministic chaos, and the entropy claim rests on the chaos alone.

```
 iref -> bias --+-- a, b sinks, irep (trimmed, trim0..3) ----------------------------+
                +-- ich, ima -> chaos (gm reference, jerk form) -- output pair ---> A, B of mvib -> comparator -> Schmitt -- slow --+
                +-- iring -> ring (3 steered cells) -> output stage + duty loop -- fast ------------------> D   sampler           |
                                                                                                                CLK <------------+
 clk, rst_n, count_start -> logic: slow synchroniser, bit capture, period counter -> rnd, rnd_valid, count, count_done
```

The chaos oscillator solves the jerk equations x' = y, y' = z, z' = -a (x + y + z - sgn x) with five identical source-degenerated nfet pairs and MIM state capacitors. Every tail is mirrored from a beta-multiplier reference inside the block whose resistor is the same res_high_po as the degeneration, so gm R is fixed and every coefficient is a ratio of like devices: a is the x over the z capacitance (4 over 9 units, 0.444), and the sign term is a fully steered pair behind a resistor-loaded gain stage. Each state's common mode is held at 0.65 VDD by a loop of MOS devices only (two sense pairs against a divider, and a pfet diode that sets the state loads), so no poly resistor sits on a state. The multivibrator's loads are triode pfets held by a replica loop, its trimmed sinks follow I0 = Iu (18 + code), and its comparator drives a Schmitt trigger and two inverters, so slow rises in about 0.05 ns. The ring is three cells whose starve currents are steered between the stage node and the opposite rail, and a duty loop compares the average of the sampler's D pin with VDD/2 and trims one edge of the output stage.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under spice/. The chaos oscillator is drawn by layout/chaos.tcl and the multivibrator by layout/draw.tcl, both with Magic's device generators, and both are simulated from their extracted netlists in every bench. The bias generator and the ring are simulated from their schematics with estimated wire loads (spice/wires/). The logic is SystemVerilog in rtl/, mapped by Yosys to sky130_fd_sc_hd and written as a SPICE netlist of kit cells for the benches.

## Results

The figures below come from a whole `.ci/run` in a clean clone of commit 2d4d6c4, with the chaos oscillator and the multivibrator from their extracted layouts and the bias and ring from their schematics, and the whole macro at tt on transistors. The trim code comes from the production search on the model at the corner's trim point, and the model's own figures are in doc/datasheet.md. Limits are the specification's, except the rows marked as the project's own.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| trim code chosen on the model at 1.8 V, 27 C | 4 | 10 | 0 | |
| slow mean frequency, trimmed (MHz) | 1.886 | 1.914 | 2.092 | 1.7 to 2.3 |
| slow mean frequency at code 7 (MHz) | 2.185 | 1.679 | 3.104 | printed |
| drift with the code held (%) | -0.66 | -0.61 | -0.46 | within 9 (plan) |
| slow period sigma (% of the period) | 13.4 | 9.2 | 16.7 | 12 to 20 at tt (plan) |
| code 7 over code 0, 64 periods each (own row) | 1.391 | 1.422 | 1.429 | 1.24 to 1.50 |
| code 15 over code 7, 64 periods each (own row) | 1.365 | 1.362 | 1.272 | 1.20 to 1.45 |
| slow period sigma (fast periods) | 13.48 | 7.69 | 15.53 | at least 6 |
| fast to slow ratio | 100.8 | 83.3 | 93.2 | at least 50 (stretch 75 at tt) |
| ring frequency (MHz, own row) | 190.0 | 159.4 | 195.1 | 150 to 300 |
| ring duty at the sampler D pin (%) | 50.102 | 50.082 | 50.119 | 49 to 51 |
| ring duty over 20 seeds (%) | | 49.81 to 50.40 | | 49 to 51 |
| chaos x peak to peak, 4 to 5 us (mV) | 335.8 | 269.9 | 428.4 | at least 100 |
| chaos x peak to peak over 20 seeds (mV, own row) | | 122.5 to 329.3 | | at least 100 |
| rail-to-rail slow edges, 3 to 5 us | 9 | 7 | 12 | at least 2 |
| rail-to-rail slow edges over 20 seeds (own row) | | 5 to 9 | | at least 2 |
| chaos growth, median of 8 kicks (1/us, own row) | 2.267 | 1.333 | 2.295 | at least 1.6 |
| chaos growth over 20 seeds, 4 kicks each (1/us, own row) | | 1.07 to 3.255, 5 seeds below 1.6 | | at least 1.6 |
| x divergence after the 1 mV kick at 5 us (mV, own row) | 365.7 | 22.9 | 124.8 | at least 100 |
| x divergence over 20 seeds (mV, own row) | | 6.0 to 282.5, 8 seeds below 100 | | at least 100 |
| replica loop phase margin (deg) | 103.7 | 106.5 | 100.5 | at least 60 |
| duty loop phase margin (deg) | 93.8 | 95.4 | 91.9 | at least 60 |
| minority bits, whole macro (bits sampled) | 4 (20) | 10 (22) | 17 (38) | at least 3 |
| macro supply current (uA) | 276.24 | 238.4 | 345.7 | at most 500 at tt |
| poker statistic, 20 blocks, model | 7.33 to 28.17 | 10.50 to 32.62 | 8.49 to 38.16 | 1.03 to 57 |
| model sigma against the core (%) | 11.47 | | | at most 20 |
| logic bench failures | 0 | | | 0 |
| flow setup and hold slack (ns), violations | 12.888, 0.0842, 0 | | | at least 0, 0 |

The macro's ss_cold and ff_hot runs co-simulate the 123 cells of the logic beyond the sampler flop and the synchroniser's first stage in Icarus, so their supply currents leave out the logic's; the supply current row is judged at tt, where every device is on transistors.

The chaos is too slow at ss_cold: a 1 mV kick of x needs more than 2 us to reach 30 mV at half of the kicks, and 5 of 20 mismatch seeds grow more slowly than 1.6 per us, one fresh bit per slow period at 2.3 MHz. The growth bench replaced the single kick, whose figure moved from 154.1 to 23.9 mV at ss_cold when only the time steps before the kick changed (doc/notes/chaos-growth-bench.md). Both growth rows and both divergence rows stand in signoff/pending, and the fix belongs to the chaos oscillator's revision 3.

The model's slow period sigma agreed with the core's within 11.47% at tt in this run, against 24.09% before. The model is unchanged; the core's sigma over its 64 periods moved from 63.71 to 70.92 ns when the core runs moved to the KLU solver, a scatter of one 64-period window that the agreement over 256 periods of the plan is meant to remove.

## Run times

One `.ci/run` at 2d4d6c4 took 47.5 minutes of wall time in a clean clone on 8 cores with an empty HOME. The main configuration's rows took 37.8 minutes, set by its three macro runs (36.6, 34.8 and 37.5 minutes of wall time at tt, ss_cold and ff_hot, all started at once), and its faults 7.0 minutes after them; the crossings configuration (14 points) took 46.8 minutes beside it on its share of the cores, and the checks of the two drawn blocks' configurations 104 and 325 s.

| bench | CPU time of one run at tt | notes |
|---|---|---|
| ring | 99 s | |
| startup | 22 s | |
| stability | 51 s | |
| divergence | 206 s | 8 kicks |
| trim_span | 476 s | 3 codes, one after another |
| jitter | 405 s | |
| model | 551 s | the model's own part 169 s |
| macro | 32.6 min | reltol 3e-3, ideal supply ramp, 12.5 us; at ss_cold and ff_hot the logic is co-simulated |
| logic | 19 s | no corners |
| flow | 161 s | no corners, up to two threads |

Each time above is the user and system time of `signoff sim signoff/sonchaos.toml BENCH --corner tt --samples 0 -j 1` in the clone of that CI run, with the ten benches run side by side on the 8 cores. `make test` runs the whole CI's content, 47.5 minutes in the run above (`.ci/run` is `make clean` and `make test`). `make sim` took 39.3 minutes of wall time in a clean clone of 9594134 with an empty HOME, gnuplot's install, the logic and the layouts included, beside a run of `make crossings`.

`make crossings` at 9594134 ran startup, stability, divergence, ring and trim_span at all 22 points in 41.9 minutes of wall time on 8 cores (281 CPU minutes), with `make sim` beside it. The grid found the chaos at rest or barely growing at 1.98 V and 85 C (fs 1 mV peak to peak, tt 0.242 per us, ss 0.819 per us) and at ss, 1.98 V, -20 C (1.134 per us), single kicks under 100 mV at three more points whose growth held, a duty of 48.653% at fs, 1.62 V, 85 C, and a low trim step of 1.5015 at ff, 1.62 V, 85 C, against 1.24 to 1.50; over the 22 points the low step lay from 1.3533 to 1.5015 and the high step from 1.2996 to 1.4309. Each of those points is kept in CI's crossings configuration with the shortest bench that shows it, as are the points where a row failed before (doc/notes/crossings-ci-points.md), and each failing row stands in signoff/pending.

The two drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, whose benches simulate the extracted netlists (same run):

| block | area | block bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sonchaos_chaos | 46,356 um2 | x peak to peak, bench currents (mV) | 339.7 | 276.4 | 434.8 |
| sonchaos_mvib | 19,921 um2 | frequency, bench currents of code 7 (MHz) | 2.370 | 1.798 | 3.252 |

The logic's flow bench routes the gated logic (187 cells with the flow's own) with a worst setup slack of 12.888 ns on the slow library and a worst hold slack of 0.0842 ns on the fast one, a removal check on the gated flip-flops, both with the 5% derate, and no DRC, antenna or unrouted-net violation. The routed netlist joins fast to the sampler's D pin with no other cell on the net.

The sign stage's 10 to 90% transition (sign bench, chaos schematic) is 13.8%, 15.1% and 13.0% of its step at tt, ss_cold and ff_hot, above the 10% of the plan. The chaos band sweep (doc/chaos-band.md) was made on the schematic with the earlier output pair and multivibrator, and held 20 of its 21 points.

![macro run at tt](doc/macro_tt.png)

The macro transient above (`make sim` in a clean clone of 9594134, 4 minority bits of 20, drawn again from that run by scripts/plot_macro.tcl at 2d4d6c4 to end at the run's stop) shows the attractor of the chaos states after start-up, the jittered slow output and the captured bits with their rnd_valid pulses.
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
| count_start | input | starts a period measurement, synchronous to clk, one or more cycles high |
| count0 to count10 | output | clk cycles over 16 slow periods, 2047 if slow stops |
| count_done | output | the count is final, cleared by count_start |

## Logic

rtl/sonchaos_logic.sv holds the sampler, the clk-domain synchronisers, the bit capture and the period counter. The sampler flip-flop takes fast on each rising edge of slow. A rising edge of slow reaches the capture at the third clk edge after it, which loads the sampled bit into rnd and asserts rnd_valid for one cycle. The slow synchroniser and the edge detect reset to 1, so a slow that is high when reset is released gives no bit.

The period counter measures the trimmed slow period in clk cycles. count_start, high for one or more cycles, clears count and count_done. The first synchronised rising edge of slow after it starts the count, and the 16th edge after that stops it and asserts count_done, so count holds the clk cycles of 16 slow periods (400 at 2 MHz). If the 16th edge has not come 2047 cycles after the last cycle of count_start, count is set to 2047 and count_done is asserted. A new count_start restarts a measurement at any time. The counter's registers are clocked through the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1), enabled by count_start or counting, so they hold still between measurements.

| register | bits | reset | function |
|---|---|---|---|
| raw | 1 | none | sampler, clocked by slow |
| rst_meta, rst_sync_n | 2 | 0 | reset synchroniser |
| slow_meta, slow_sync, slow_prev | 3 | 1 | slow synchroniser and edge detect |
| rnd, rnd_valid | 2 | 0 | bit capture |
| counting, measuring | 2 | 0 | counter armed, first edge seen |
| periods | 4 | 0 | slow periods counted |
| elapsed | 11 | 0 | cycles since count_start |
| count, count_done | 12 | 0 | result |

Yosys maps the logic to 125 cells of sky130_fd_sc_hd (37 flip-flops and the clock gate, 1,456 um2).

The logic bench (benches/logic.tcl) has two parts. A Verilator testbench (benches/logic/logic_tb.sv) drives the RTL with 10,000 slow periods of 300 to 3000 ns, each 30 to 70% high and one in 40 followed by a 45 to 60 us pause, a fast signal of 3.3 to 6.7 ns with 10% jitter an edge, and count_start pulses at random times, some of them during a measurement. It compares rnd, rnd_valid, count and count_done with its own model in every clk cycle. An Icarus reset test (benches/logic/reset_tb.v) runs on the mapped netlist with the kit's functional cell models and on the RTL. It fails on any unknown output after reset is released, holds slow high through the release, checks one rnd_valid for each slow edge, a count of 400 for a 500 ns slow, and a count of 2047 exactly 2047 cycles after count_start when slow stops after the first edge. The bench prints the failures of both parts together. It needs `make logic` first, and run by hand (`tclsh benches/logic.tcl`) it works in build/logic_bench.

## Benches

The benches share one core deck, benches/core.cir (bias, chaos and multivibrator as the top joins them, with the sampler and synchroniser loads on slow). The command benches build their runs from it in benches/core.tcl.

| bench | kind | content |
|---|---|---|
| ring | deck | bias, ring, output stage and duty loop loaded by the sampler flip-flop, 40 periods after 1.3 us of settling |
| startup | deck | core from a 1 us supply ramp through 1 ohm, 5 us |
| stability | command | the replica loop opened at its amplifier output (ac, core), and the duty loop opened at its amplifier (a transient for its operating point and plant gain, then ac, bias and ring); prints the lower margin |
| divergence | command | one core run at code 7 and kicked copies of it, x moved by about 1 mV (58 nA for 10 ns) at 8 instants from 3.48 to 8.8 us (4 in a mismatch sample), each copy to 3 us after its kick; prints x_divergence_mv (the kick at 5 us, 2 to 3 us after it) and growth_per_us (median over the kicks of ln 30 over the time to 30 mV) |
| trim_span | command | 4 + 64 slow periods at codes 0, 7 and 15 |
| jitter | command | a ring run, the production trim search on the model fitted at 1.8 V and 27 C with the corner's models, the chosen code on transistors at that point (for the drift), then 4 + 64 slow periods at the corner at the chosen code |
| model | command | block runs and the model's fit at the trim point and at the corner, the trim search on the model, 100 blocks of 20,000 bits at the chosen code, and at tt the transistor core for 64 periods |
| macro | command | whole macro from an ideal 1 us supply ramp, 50 MHz clock through 50 ohm, bits from 3 us; at tt every device on transistors to 12.5 us (about 21 slow periods at code 7), at the other corners the logic beyond the sampler and the synchroniser's first stage co-simulated in Icarus (d_cosim) to 16 us |
| logic | command, no corners | a Verilator testbench of the RTL against its own model of the logic over 10,000 random slow periods, and an Icarus reset test of the mapped netlist and the RTL |
| flow | command | the logic through OpenROAD's stock flow to the final route, timed on the slow and fast libraries with a 5% derate; fails unless fast joins the sampler's D pin alone |
| sign | deck | the chaos block's sign stage, x swept with y and z held (run by hand, no row) |
| mvib_alone, chaos_alone | deck | each drawn block alone on bench currents, in its own configuration of kind analog |
| chaos_alone (ac) | deck | the chaos block at its operating point, each state pair released in turn and driven by a differential ac current with the others held; the capacitance per side from the admittance at 5 MHz against a stack of bench MIM units of the same count and size, and its movement from 2 to 20 MHz |

The jitter and model benches each fit the model and run the production search (tcl/trim.tcl) inside their own run, so no bench reads a code that another wrote. `make trim` runs the same search for every set of models that the corners and crossings use and writes doc/trim_table.md.

## Layout

layout/draw.tcl draws a block from its schematic with Magic's device generators. Devices stand in rows, each mosfet in its own guard ring, and every terminal rises on metal2 to a metal3 track of its net in a channel above its row; nets that leave a row join through metal2 columns on the right. The multivibrator's cross-coupled pair is drawn ABBA with a dummy at each end, and its replica amplifier stands in a row of its own with short tracks, away from the switching nodes. Resistors are chains of straight pieces joined by metal1 straps, because the generator's serpentine extracts to another length. layout/chaos.tcl draws the chaos oscillator from a floorplan of its own: the true and complement halves mirrored about a vertical axis, each transconductor a row across it (degeneration chain on the axis, tail and pair on either side, drains outward), and each half's MIM columns on the outside beside the rows whose devices they serve (doc/notes/layout-chaos-floorplan.md). `make layout` writes build/layout/BLOCK/BLOCK.gds, and `make layout-png` draws the two pictures below from them with KLayout.

![chaos oscillator](doc/layout_chaos.png) ![multivibrator](doc/layout_mvib.png)

## Use

`make sim` installs gnuplot if it is missing, builds the logic netlist and the layouts, runs the macro bench at tt and writes doc/macro_tt.png. `make test` builds everything from source, prints the pending list, runs `signoff run` on every configuration in signoff/, all four at once, and runs the Tcl tests of the measurement, fitting, poker, trim, co-simulation and crossings code.

```
make sim
make test
```

Other targets: `make crossings` runs the short benches (startup, stability, divergence, ring, trim_span) at every point of the PVT grid that CI's corners leave out, from a configuration that scripts/crossings_grid.tcl writes into build/crossings/ (the 18 other combinations of tt, ss, ff, sf and fs with 1.62 and 1.98 V and -20 and 85 C, both trim points, and ss_cold and ff_hot with the passives opposite), and writes doc/crossings.md from that run whatever its verdict (`GRID_CORES` sets its cores), and `make chaos-band` sweeps the chaos oscillator's a from 0.85 to 1.15 of its value at tt, ss_cold and ff_hot on the schematic, or with `BAND_ARGS=drawn` on the drawn block, where bench capacitors on the states move a (on z and zb below 1, on x, xb, y and yb above it, sized from the chaos_alone ac figures of each corner or from `--c-x` and `--c-z`), and prints growth_per_us and x_divergence_mv at each point with the range held at 1.6 per us. `make trim` writes the production trim table (doc/trim_table.md) from the model at every set of models that the corners and crossings use, and `make datasheet-png` draws the datasheet's plots into doc/ from the whole run in build/signoff/sonchaos (and the crossings run beside it, if there is one).

The project needs `signoff`, the sign-off command of this machine image, together with ngspice, Magic, KLayout, Yosys (with read_slang), Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the pending list is empty the verdict is SIGNOFF OPEN at best.

## Documents

doc/datasheet.md is the macro's datasheet: ports, operating conditions, the trim procedure, the results by corner with their sources, the entropy statement and the open items. doc/model.md describes the real-number model and doc/trim_table.md holds the production trim table. doc/design_review.rst holds the review of the plan, of its revision 2 and of the drawn core, with the test that covers each finding. doc/chaos-band.md holds the chaos band sweep and doc/crossings.md every figure of the whole PVT grid. doc/notes/ holds a short note on each design failure met so far, with its cause and fix.
