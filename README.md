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

The figures below come from a whole `.ci/run` in a clean clone of commit 8357dd3, with the chaos oscillator and the multivibrator from their extracted layouts and the bias and ring from their schematics, and the whole macro at tt on transistors. That run ended SIGNOFF FAIL on three items that the next commit mends or lists as open (sign_delay, the planted output-pair fault and a stability run at ff, 1.98 V, -20 C; see signoff/pending and doc/notes/stability-op-solution.md); its figures are those of the design. The trim code comes from the production search on the model at the corner's trim point, and the model's own figures are in doc/datasheet.md. Limits are the specification's, except the rows marked as the project's own.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| trim code chosen on the model at 1.8 V, 27 C | 4 | 10 | 0 | |
| slow mean frequency, trimmed (MHz) | 2.015 | 1.948 | 2.239 | 1.7 to 2.3 |
| slow mean frequency at code 7 (MHz) | 2.308 | 1.737 | 3.071 | printed |
| drift with the code held (%) | 1.16 | 0.45 | 1.02 | within 9 (plan) |
| slow period sigma (% of the period) | 12.29 | 11.90 | 13.45 | 12 to 20 at tt (plan) |
| code 7 over code 0, 64 periods each (own row) | 1.345 | 1.388 | 1.354 | 1.24 to 1.50 |
| code 15 over code 7, 64 periods each (own row) | 1.413 | 1.373 | 1.332 | 1.20 to 1.45 |
| slow period sigma (fast periods) | 11.59 | 9.74 | 11.72 | at least 6 |
| fast to slow ratio | 94.3 | 81.8 | 87.1 | at least 50 (stretch 75 at tt) |
| ring frequency (MHz, own row) | 190.0 | 159.4 | 195.1 | 150 to 300 |
| ring duty at the sampler D pin (%) | 50.102 | 50.082 | 50.119 | 49 to 51 |
| ring duty over 20 seeds (%) | | 49.81 to 50.40 | | 49 to 51 |
| chaos x peak to peak, 4 to 5 us (mV) | 382.0 | 254.7 | 485.0 | at least 100 |
| chaos x peak to peak over 20 seeds (mV, own row) | | 217.8 to 353.7 | | at least 100 |
| chaos state loads above saturation (mV, own row) | 313.4 | 326.9 | 282.7 | at least 100 at ff_hot |
| rail-to-rail slow edges, 3 to 5 us | 9 | 7 | 14 | at least 2 |
| rail-to-rail slow edges over 20 seeds (own row) | | 5 to 12 | | at least 2 |
| chaos growth, median of 8 kicks (1/us, own row) | 5.697 | 3.890 | 7.452 | at least 1.6 |
| chaos growth over 20 seeds, 4 kicks each (1/us, own row) | | 1.202 to 5.326, 1 seed below 1.6 | | at least 1.6 |
| x divergence after the kick at 5 us (mV, own row) | 278.3 | 166.0 | 371.3 | at least 100 |
| x divergence over 20 seeds (mV, own row) | | 2.7 to 286.3, 2 seeds below 100 | | at least 100 |
| chaos scroll rate (MHz) | 5.61 | 4.69 | 7.55 | printed |
| sign stage transition (% of its step, own row) | 8.94 | 9.47 | 9.03 | at most 10 |
| sign stage delay (% of the time unit, own row) | 6.92 | 6.67 | 7.30 | at most 5 |
| replica loop phase margin (deg) | 103.7 | 106.5 | 100.5 | at least 60 |
| duty loop phase margin (deg) | 93.8 | 95.4 | 91.9 | at least 60 |
| minority bits, whole macro (bits sampled) | 7 (22) | 10 (22) | 18 (39) | at least 3 |
| macro supply current (uA) | 297.5 | 255.1 | 373.4 | at most 500 at tt |
| poker statistic, 20 blocks, model | 4.18 to 30.04 | 8.29 to 35.45 | 4.99 to 30.02 | 1.03 to 57 |
| model sigma against the core (%) | 10.83 | | | at most 20 |
| logic bench failures | 0 | | | 0 |
| flow setup and hold slack (ns), violations | 12.888, 0.0842, 0 | | | at least 0, 0 |

The macro's ss_cold and ff_hot runs co-simulate the 123 cells of the logic beyond the sampler flop and the synchroniser's first stage in Icarus, so their supply currents leave out the logic's; the supply current row is judged at tt, where every device is on transistors.

The revised chaos oscillator grows a kick fast at every corner, and its scroll rate (4.7 to 7.6 MHz) lies above the slow frequency at code 15 (2.37 to 4.04 MHz). One of the 20 ss_cold mismatch seeds (seed 15) is periodic on the drawn block, although every seed held on the schematic; the drawn a is 7.8% above the unit count, because the states' stray capacitance (17.6 to 23.6% on x) is over its 10% budget (doc/notes/chaos-mismatch-pairs.md). The mismatch rows are run at code 7 only, so they do not cover a die at the code that its own trim chooses. The slow period sigma at tt, 12.29%, is near the low end of the plan's 12 to 20%.

## Run times

One `.ci/run` at 8357dd3 took 35.4 minutes of wall time in a clean clone on 8 cores with an empty HOME, and ended SIGNOFF FAIL (see Results): the main configuration's rows took 27.5 minutes and its faults 5.6 minutes, and the crossings configuration 35.1 minutes beside it. The table below is from the run at 2d4d6c4 (47.5 minutes), before the chaos oscillator's revision, and was not measured again; the divergence bench's ngspice time on the revised drawn block was 794.6 s at tt in the run at 8357dd3.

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

The whole grid has not been run on the revised chaos oscillator, so doc/crossings.md still holds the grid of 9594134. In the run at 8357dd3 CI's crossings configuration (14 points) met startup_chaos and chaos_load_margin at fs, 1.98 V, 85 C (the point where the earlier chaos rested on an equilibrium), and the divergence, growth and trim-step rows at all their kept points; its ring duty at fs, 1.62 V, 85 C is unchanged (48.653%).

The two drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, whose benches simulate the extracted netlists (same run):

| block | area | block bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sonchaos_chaos | 16,632 um2 | x peak to peak, bench currents (mV) | 358.3 | 281.2 | 469.5 |
| sonchaos_mvib | 19,921 um2 | frequency, bench currents of code 7 (MHz) | 2.370 | 1.798 | 3.252 |

The logic's flow bench routes the gated logic (187 cells with the flow's own) with a worst setup slack of 12.888 ns on the slow library and a worst hold slack of 0.0842 ns on the fast one, a removal check on the gated flip-flops, both with the 5% derate, and no DRC, antenna or unrouted-net violation. The routed netlist joins fast to the sampler's D pin with no other cell on the net.

The chaos oscillator's drawn band (`make chaos-band BAND_ARGS=drawn` at tt, doc/chaos-band.md) held at every factor from 0.85 to 1.15 of the drawn a, from 4.251 to 6.791 per us. The growth sweep that chose its time unit (doc/growth-sweep.md) ran on the first revised cut, whose pairs were smaller.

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
| count_start | input | starts a period measurement, synchronous to clk, one or more cycles high, taken from the third clk edge after rst_n is released |
| count0 to count10 | output | clk cycles over 16 slow periods, 2047 if slow stops |
| count_done | output | the count is final, cleared by count_start |

## Logic

rtl/sonchaos_logic.sv holds the sampler, the clk-domain synchronisers, the bit capture and the period counter. The sampler flip-flop takes fast on each rising edge of slow. A rising edge of slow reaches the capture at the third clk edge after it, which loads the sampled bit into rnd and asserts rnd_valid for one cycle. The slow synchroniser and the edge detect reset to 1, so a slow that is high when reset is released gives no bit.

The period counter measures the trimmed slow period in clk cycles. count_start, high for one or more cycles, clears count and count_done. The first synchronised rising edge of slow after it starts the count, and the 16th edge after that stops it and asserts count_done, so count holds the clk cycles of 16 slow periods (400 at 2 MHz). If the 16th edge has not come 2047 cycles after the last cycle of count_start, count is set to 2047 and count_done is asserted. A new count_start restarts a measurement at any time from the third clk edge after rst_n is released. An earlier one is ignored, and count_done stays low. The counter's registers are clocked through the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1), enabled by count_start or counting, so they hold still between measurements.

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
