# Sonchaos

Sonchaos is a SKY130 hard macro that gives a processor's key-generation unit raw random bits at 2 Mbit/s. A source-coupled multivibrator runs near 2 MHz, and the output pair of a third-order chaotic oscillator steers a current into its timing capacitor nodes, so its period jitters by many periods of a current-starved ring oscillator near 190 MHz. Each rising edge of the multivibrator output samples the ring in a kit flip-flop, and the bit is handed to the 50 MHz system clock. ngspice adds no noise in a transient, so every bit in the simulations below owes its value to deterministic chaos, and the entropy claim rests on the chaos alone.

```
 iref -> bias --+-- a, b sinks, irep (trimmed, trim0..3) ----------------------------+
                +-- ich, ima -> chaos (gm reference, jerk form) -- output pair ---> A, B of mvib -> comparator -> Schmitt -- slow --+
                +-- iring -> ring (3 steered cells) -> output stage + duty loop -- fast ------------------> D   sampler           |
                                                                                                                CLK <------------+
 clk, rst_n, count_start -> logic: slow synchroniser, bit capture, period counter -> rnd, rnd_valid, count, count_done
```

The chaos oscillator solves the jerk equations x' = y, y' = z, z' = -a (x + y + z - sgn x) with five identical source-degenerated nfet pairs and MIM state capacitors. Every tail is mirrored from a beta-multiplier reference inside the block whose resistor is the same res_high_po as the degeneration, so gm R is fixed and every coefficient is a ratio of like devices: a is the x over the z capacitance (4 over 13 units, 0.308), and the sign term is a fully steered pair behind a resistor-loaded gain stage. The multivibrator's loads are triode pfets held by a replica loop, its trimmed sinks follow I0 = Iu (18 + code), and its comparator drives a Schmitt trigger and two inverters, so slow rises in about 0.05 ns. The ring is three cells whose starve currents are steered between the stage node and the opposite rail, and a duty loop compares the average of the sampler's D pin with VDD/2 and trims one edge of the output stage.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under spice/. The chaos oscillator and the multivibrator are drawn by layout/draw.tcl with Magic's device generators and simulated from their extracted netlists in every bench. The bias generator and the ring are simulated from their schematics with estimated wire loads (spice/wires/). The logic is SystemVerilog in rtl/, mapped by Yosys to sky130_fd_sc_hd and written as a SPICE netlist of kit cells for the benches.

## Results

The figures below come from the `signoff run signoff/sonchaos.toml` that `.ci/run` made in a clean clone of commit be197ed, with the chaos oscillator and the multivibrator from their extracted layouts and the bias and ring from their schematics. The trim code comes from the production search on the model at the corner's trim point, and the model's own figures are in doc/datasheet.md. Limits are the specification's, except the rows marked as the project's own.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| trim code chosen on the model at 1.8 V, 27 C | 4 | 10 | 0 | |
| slow mean frequency, trimmed (MHz) | 1.869 | 1.946 | 2.065 | 1.7 to 2.3 |
| slow mean frequency at code 7 (MHz) | 2.213 | 1.677 | 2.988 | printed |
| drift with the code held (%) | 0.96 | -0.43 | 0.10 | within 9 (plan) |
| slow period sigma (% of the period) | 11.9 | 11.0 | 16.4 | 12 to 20 at tt (plan) |
| code 7 over code 0, 64 periods each (own row) | 1.420 | 1.446 | 1.443 | 1.24 to 1.50 |
| code 15 over code 7, 64 periods each (own row) | 1.347 | 1.359 | 1.313 | 1.20 to 1.45 |
| slow period sigma (fast periods) | 12.10 | 8.98 | 15.47 | at least 6 |
| fast to slow ratio | 101.7 | 81.9 | 94.5 | at least 50 (stretch 75 at tt) |
| ring frequency (MHz, own row) | 190.0 | 159.4 | 195.1 | 150 to 300 |
| ring duty at the sampler D pin (%) | 50.102 | 50.082 | 50.119 | 49 to 51 |
| ring duty over 20 seeds (%) | | 49.81 to 50.40 | | 49 to 51 |
| chaos x peak to peak, 4 to 5 us (mV) | 335.8 | 269.9 | 428.4 | at least 100 |
| chaos x peak to peak over 20 seeds (mV, own row) | | 122.5 to 329.3 | | at least 100 |
| rail-to-rail slow edges, 3 to 5 us | 9 | 7 | 12 | at least 2 |
| rail-to-rail slow edges over 20 seeds (own row) | | 5 to 9 | | at least 2 |
| x divergence after a 1 mV kick (mV, own row) | 19.6 | 48.6 | 427.4 | at least 100 |
| x divergence over 20 seeds (mV, own row) | | 4.1 to 298.5, 8 seeds below 100 | | at least 100 |
| replica loop phase margin (deg) | 103.7 | 106.5 | 100.5 | at least 60 |
| duty loop phase margin (deg) | 93.8 | 95.4 | 91.9 | at least 60 |
| minority bits, whole macro (bits sampled) | 9 (22) | 8 (17) | 12 (29) | at least 3 |
| macro supply current (uA) | 290.95 | 252.5 | 368.0 | at most 500 at tt |
| poker statistic, 20 blocks, model | 7.33 to 28.17 | 10.50 to 32.62 | 8.49 to 38.16 | 1.03 to 57 |
| model sigma against the core (%) | 24.09 | | | at most 20 |
| logic bench failures | 0 | | | 0 |
| flow setup and hold slack (ns), violations | 13.30, 0.094, 0 | | | at least 0, 0 |

The chaos is lost at tt and ss_cold in the extracted core: x still swings, but a kick of 1 mV does not grow to the attractor's size, and the trim steps come close to the current ratios. With the chaos oscillator's schematic the same core diverges by 294.1, 206.8 and 376.0 mV. doc/notes/chaos-divergence-extracted.md holds the output pair sweep and two studies of a folded output, and both divergence rows stand in signoff/pending.

In the run of be197ed the three macro runs (15 us each, KLU solver, device bypass, steps up to 1 ns) took 89.7, 74.1 and 92.8 minutes of wall time at tt, ss_cold and ff_hot, started together on the eight cores beside one `make sim`; the bench's limit was 120 minutes then and is 150 now, 60% over the slowest run. The period counter's 143 cells make up most of the macro's transistors, and loading them at each iteration sets the run time (doc/notes/macro-counter-time.md). The supply current rose from 277.0 to 290.95 uA at tt with the counter's clock load, against the run of fd86d6b before it.

The open rows stand in signoff/pending with their figures and reasons. The nine crossings (ss 1.62 V 85 C, ff 1.62 V 85 C, ff 1.98 V -20 C, sf, fs, both trim points, and ss_cold and ff_hot with the passives opposite) are run whole by signoff/sonchaos_crossings.toml, and every figure of that run is in doc/crossings.md. Every row held there. The duty loop's margin, 44.8 deg at ff_cold and 50.7 deg at sf before the loop gained its zero resistor, is now 84.5 to 96.4 deg at the nine crossings. The divergence held at all nine (248.7 to 402.2 mV), and the trim steps lay from 1.386 to 1.457 and from 1.305 to 1.391.

The two drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, whose benches simulate the extracted netlists:

| block | area | block bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sonchaos_chaos | 46,356 um2 | x peak to peak, bench currents (mV) | 339.7 | 276.4 | 434.8 |
| sonchaos_mvib | 19,921 um2 | frequency, bench currents of code 7 (MHz) | 2.370 | 1.798 | 3.252 |

The logic's flow bench (`signoff sim signoff/sonchaos.toml flow --corner tt`, ahead of the next whole run) routes 38 cells on a 100 by 100 um die in 45 s of wall time on two cores. Worst setup slack is 14.121 ns on the slow library (ss, -40 C, 1.60 V) and worst hold slack 0.145 ns on the fast one (ff, -40 C, 1.95 V), both with the 5% derate, and the route has no DRC, antenna or unrouted-net violation. The routed netlist joins fast to the sampler's D pin with no other cell on the net.

The sign stage's 10 to 90% transition (sign bench, chaos schematic) is 13.8%, 15.1% and 13.0% of its step at tt, ss_cold and ff_hot, above the 10% of the plan. The chaos band sweep (doc/chaos-band.md) was made on the schematic with the earlier output pair and multivibrator, and held 20 of its 21 points.

![macro run at tt](doc/macro_tt.png)

The macro transient above (`make sim` in a clean clone of be197ed, 9 minority bits of 22) shows the attractor of the chaos states after start-up, the jittered slow output and the captured bits with their rnd_valid pulses.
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
| macro | command | whole macro, 50 MHz clock through 50 ohm, bits from 3 us; at tt every device on transistors to 12.8 us (about 21 slow periods at code 7), at the other corners the logic beyond the sampler and the synchroniser's first stage co-simulated in Icarus (d_cosim) to 16 us |
| logic | command, no corners | a Verilator testbench of the RTL against its own model of the logic over 10,000 random slow periods, and an Icarus reset test of the mapped netlist and the RTL |
| flow | command | the logic through OpenROAD's stock flow to the final route, timed on the slow and fast libraries with a 5% derate; fails unless fast joins the sampler's D pin alone |
| sign | deck | the chaos block's sign stage, x swept with y and z held (run by hand, no row) |
| mvib_alone, chaos_alone | deck | each drawn block alone on bench currents, in its own configuration of kind analog |

The jitter and model benches each fit the model and run the production search (tcl/trim.tcl) inside their own run, so no bench reads a code that another wrote. `make trim` runs the same search for every set of models that the corners and crossings use and writes doc/trim_table.md.

## Layout

layout/draw.tcl draws a block from its schematic with Magic's device generators. Devices stand in rows, each mosfet in its own guard ring, and every terminal rises on metal2 to a metal3 track of its net in a channel above its row; nets that leave a row join through metal2 columns on the right. The multivibrator's cross-coupled pair is drawn ABBA with a dummy at each end, and its replica amplifier stands in a row of its own with short tracks, away from the switching nodes. Each of the chaos oscillator's transconductors is one group (tail, device, degeneration, device, tail) with the reference resistor's pieces inside one degeneration resistor. Resistors are chains of straight pieces joined by metal1 straps, because the generator's serpentine extracts to another length. `make layout` writes build/layout/BLOCK/BLOCK.gds, and `make layout-png` draws the two pictures below from them with KLayout.

![chaos oscillator](doc/layout_chaos.png) ![multivibrator](doc/layout_mvib.png)

## Use

`make sim` installs gnuplot if it is missing, builds the logic netlist and the layouts, runs the macro bench at tt and writes doc/macro_tt.png. `make test` builds everything from source, prints the pending list, runs `signoff run` on every configuration in signoff/, all four at once, and runs the Tcl tests of the measurement, fitting, poker, trim, co-simulation and crossings code.

```
make sim
make test
```

Other targets: `make crossings` runs the short benches (startup, stability, divergence, ring, trim_span) at every point of the PVT grid that CI's corners leave out, from a configuration that scripts/crossings_grid.tcl writes into build/crossings/ (the 18 other combinations of tt, ss, ff, sf and fs with 1.62 and 1.98 V and -20 and 85 C, both trim points, and ss_cold and ff_hot with the passives opposite), and writes doc/crossings.md from that run whatever its verdict (`GRID_CORES` sets its cores), and `make chaos-band` sweeps the chaos oscillator's a from 0.85 to 1.15 of its value at tt, ss_cold and ff_hot on the schematic. `make trim` writes the production trim table (doc/trim_table.md) from the model at every set of models that the corners and crossings use, and `make datasheet-png` draws the datasheet's plots into doc/ from the whole run in build/signoff/sonchaos (and the crossings run beside it, if there is one).

The project needs `signoff`, the sign-off command of this machine image, together with ngspice, Magic, KLayout, Yosys (with read_slang), Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the pending list is empty the verdict is SIGNOFF OPEN at best.

## Documents

doc/datasheet.md is the macro's datasheet: ports, operating conditions, the trim procedure, the results by corner with their sources, the entropy statement and the open items. doc/model.md describes the real-number model and doc/trim_table.md holds the production trim table. doc/design_review.rst holds the review of the plan, of its revision 2 and of the drawn core, with the test that covers each finding. doc/chaos-band.md holds the chaos band sweep and doc/crossings.md every figure of the whole PVT grid. doc/notes/ holds a short note on each design failure met so far, with its cause and fix.
