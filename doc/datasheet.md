# Sonchaos entropy source

Sonchaos is a SKY130 hard macro that delivers raw random bits at 2 Mbit/s to a processor's key-generation unit. A source-coupled multivibrator (slow) runs near 2 MHz, and the output pair of a third-order chaotic oscillator steers part of its timing current, so the slow period varies by many periods of a current-starved ring oscillator (fast) near 190 MHz. Each rising edge of slow samples fast in a kit flip-flop, and the sampled bit is handed to the 50 MHz clock domain as rnd with a one-cycle rnd_valid. A period counter measures slow in clk cycles, so the slow frequency can be trimmed to 2 MHz with the four trim pins.

The bits are raw. The macro has no on-line health test and no conditioning.

## Entropy

ngspice's devices are silent in a transient analysis, so every simulated bit owes its value to the deterministic chaos of the oscillator, and the entropy claims of this datasheet rest on the chaos alone. No device-noise figure is given, because none was simulated. The chaos is judged by its growth rate: the median over eight kicks of about 1 mV on the state x of the rate at which the difference of two transistor runs grows to 30 mV, against ln 2 times 2.3 MHz, one fresh bit per slow period at the fastest allowed frequency. The tables of this datasheet are from runs A and C at 2d4d6c4, before the chaos oscillator's revision 3. The revised oscillator (whole run at 8357dd3, extracted, figures in the README) grows a kick at 5.697, 3.890 and 7.452 per us at tt, ss_cold and ff_hot and runs at every kept crossing, including fs, 1.98 V, 85 C, where the earlier one rested on an equilibrium, but one of the 20 ss_cold mismatch seeds is periodic on the drawn block (1.202 per us). On such a die the multivibrator locks to the chaos, the slow period stops jittering and the sampled bits repeat.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference current into the macro |
| clk | input | 50 MHz system clock |
| rst_n | input | reset, asserted low asynchronously, released on clk |
| trim0 to trim3 | input | slow frequency trim code (trim0 is the least significant bit) |
| rnd | output | last sampled bit, in the clk domain, reset to 0 |
| rnd_valid | output | high for one clk cycle for each new bit |
| count_start | input | starts a period measurement, synchronous to clk, high for one or more cycles, taken from the third clk edge after rst_n is released |
| count0 to count10 | output | clk cycles over 16 slow periods, 2047 if slow stops |
| count_done | output | the count is final, cleared by count_start |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply (VDD) | 1.62 | 1.80 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| reference current (iref) | | 10 | | uA |
| clock (clk) | | 50 | | MHz |

The figures below are given at three corners. tt is the typical models at 1.80 V and 27 C, ss_cold the slow models with high resistors and capacitors at 1.62 V and -20 C, and ff_hot the fast models with low resistors and capacitors at 1.98 V and 85 C. Mismatch is run with 20 fixed seeds at ss_cold. The 14 crossings of process, supply, temperature and passives where a row once failed are run by a second configuration (signoff/sonchaos_crossings.toml), and every point of the grid by `make crossings`, whose figures are in doc/crossings.md.

## Operation

rst_n clears rnd, rnd_valid and the counter. A slow that is high when reset is released gives no bit, so the first bit follows the first rising edge of slow after the release. Each rising edge of slow reaches the capture logic at the third clk edge after it, which loads the sampled bit into rnd and asserts rnd_valid for one cycle. Bits therefore arrive at the slow rate with an irregular spacing, and the receiving logic must take rnd in the cycle in which rnd_valid is high.

The chaotic oscillator and slow start by themselves after the supply ramp. Within 5 us the chaotic state swings at least 100 mV peak to peak and slow toggles rail to rail (Results).

The trim code sets the multivibrator's sink current I0 = Iu (18 + code), with I0 = 5 uA at code 7, so each code step raises I0 by 3.1 to 5.6%. Every bench holds the code constant, so no figure covers a code change while bits are taken.

## Trim

The trim code is chosen once for each die at 1.8 V and 27 C and is then held over supply and temperature. The production procedure (tcl/trim.tcl) runs as follows.

1. Apply code 0 on trim0 to trim3.
2. Assert count_start, wait for count_done and read count. Take 8 reads.
3. Compute f = 16 x 50 MHz / mean count. A read of 2047 means that slow is below the counter's range or stopped, and the code is skipped.
4. Repeat for codes 1 to 15, and keep the code whose f is nearest 2.0 MHz.

A count of 400 corresponds to 2.0 MHz, and one count is 0.25% of it. In verification the procedure runs on the real-number model (doc/model.md), fitted from block runs at 1.8 V and 27 C with each corner's models, and the chosen code is then held at the corner's supply and temperature, where the jitter bench confirms it on the extracted core. `make trim` runs the search for every set of models that the corners and crossings use and writes the production table, doc/trim_table.md.

## Results

| run | command | commit |
|---|---|---|
| A | `.ci/run` in a clean clone, `signoff run signoff/sonchaos.toml` whole | 2d4d6c4 |
| C | the same run of `.ci/run`, `signoff run signoff/sonchaos_crossings.toml` whole | 2d4d6c4 |
| G | `make crossings`, the whole grid of 22 points | 9594134 |

Run A gave every figure of signoff/sonchaos.toml, run C the figures of the kept crossings and run G the tables of doc/crossings.md.

The source column gives what was simulated. "extracted" means the chaos oscillator and the multivibrator from their extracted layouts with the bias and ring schematics, "schematic" the bias and ring schematics alone, and "model" the real-number model fitted from those blocks at the same corner. Limits are the specification's, except those marked (own), which are the project's.

| figure | tt | ss_cold | ff_hot | limit | source | run |
|---|---|---|---|---|---|---|
| trim code, model search at 1.8 V and 27 C | 4 | 10 | 0 | | model | A |
| slow mean frequency, trimmed (MHz) | 1.886 | 1.914 | 2.092 | 1.7 to 2.3 | extracted | A |
| slow mean frequency at code 7 (MHz) | 2.185 | 1.679 | 3.104 | printed | extracted | A |
| drift with the code held (%) | -0.66 | -0.61 | -0.46 | | extracted | A |
| slow period sigma (ns) | 70.92 | 48.24 | 79.61 | | extracted | A |
| slow period sigma (% of the period) | 13.37 | 9.23 | 16.66 | | extracted | A |
| slow period sigma (fast periods) | 13.48 | 7.69 | 15.53 | at least 6 | extracted | A |
| code 7 over code 0 frequency | 1.391 | 1.422 | 1.429 | 1.24 to 1.50 (own) | extracted | A |
| code 15 over code 7 frequency | 1.365 | 1.362 | 1.272 | 1.20 to 1.45 (own) | extracted | A |
| ring frequency (MHz) | 190.0 | 159.4 | 195.1 | 150 to 300 (own) | schematic | A |
| fast to slow frequency ratio | 100.8 | 83.3 | 93.2 | at least 50, stretch 75 at tt | extracted | A |
| ring duty at the sampler D pin (%) | 50.102 | 50.082 | 50.119 | 49 to 51 | schematic | A |
| ring duty over 20 seeds (%) | | 49.807 to 50.402 | | 49 to 51 | schematic | A |
| chaotic state peak to peak, 4 to 5 us (mV) | 335.8 | 269.9 | 428.4 | at least 100 | extracted | A |
| chaotic state peak to peak over 20 seeds (mV) | | 122.5 to 329.3 | | at least 100 | extracted | A |
| rail-to-rail slow edges, 3 to 5 us | 9 | 7 | 12 | at least 2 | extracted | A |
| rail-to-rail slow edges over 20 seeds | | 5 to 9 | | at least 2 | extracted | A |
| chaos growth, median of 8 kicks (1/us) | 2.267 | 1.333 | 2.295 | at least 1.6 (own) | extracted | A |
| chaos growth over 20 seeds, 4 kicks each (1/us) | | 1.07 to 3.255 | | at least 1.6 (own) | extracted | A |
| x divergence after the 1 mV kick at 5 us (mV) | 365.7 | 22.9 | 124.8 | at least 100 (own) | extracted | A |
| x divergence over 20 seeds (mV) | | 6.0 to 282.5 | | at least 100 (own) | extracted | A |
| lowest loop phase margin (deg) | 93.8 | 95.4 | 91.9 | at least 60 | extracted | A |
| minority bits, whole macro (bits sampled) | 4 (20) | 10 (22) | 17 (38) | at least 3 | extracted | A |
| supply current, whole macro (uA) | 276.24 | 238.4 | 345.7 | at most 500 at tt | extracted | A |
| poker statistic, largest of 20 blocks | 28.17 | 32.62 | 38.16 | at most 57 | model | A |
| poker statistic, smallest of 20 blocks | 7.33 | 10.50 | 8.49 | at least 1.03 | model | A |
| poker statistic, largest of 100 blocks | 37.57 | 32.86 | 43.12 | stretch 46 | model | A |
| ones in a block, 20 blocks | 9887 to 10179 | 9905 to 10125 | 9941 to 10141 | printed | model | A |
| blocks passing the runs test, of 20 | 20 | 20 | 20 | printed | model | A |
| longest run, 20 blocks | 18 | 17 | 17 | printed | model | A |
| model slow frequency at the chosen code (MHz) | 1.948 | 2.006 | 2.165 | | model | A |
| model slow period sigma, 20,000 periods (ns) | 79.06 | 53.02 | 65.10 | | model | A |
| model sigma against the transistor core (%) | 11.47 | | | at most 20 | model, extracted | A |

The loop phase margin is the lower of the multivibrator's replica loop and the ring's duty loop, which is simulated on the schematics. The model sigma is compared with 64 periods of the transistor core at the model's code (70.92 ns at 1.886 MHz). The model benches took 168.7, 163.0 and 152.9 CPU seconds in the model at tt, ss_cold and ff_hot. The whole macro at tt ran every device on transistors at reltol 3e-3 to 12.5 us, in 36.6 minutes of wall time; at ss_cold and ff_hot the logic beyond the sampler flop and the synchroniser's first stage was co-simulated in Icarus (34.8 and 37.5 minutes), so their supply currents leave out the logic's. The logic bench gave no failure, and the flow gave a setup slack of 12.888 ns at the slow corner, a hold slack of 0.0842 ns at the fast corner (5% derate) and no routing violation. At the two crossings of run C with the ring bench the duty was 50.001% (ss, 1.62 V, 85 C) and 48.653% (fs, 1.62 V, 85 C), and over the 22 points of run G it lay from 48.653 to 50.19%.

## Open items

The rows and parts below stand in signoff/pending, so no release is cut yet. They are those of the revised core after the run at 8357dd3.

| item | state |
|---|---|
| chaos_growth_mismatch, chaos_divergence_mismatch | on the revised drawn block (run at 8357dd3) seed 15 of 20 at ss_cold is periodic (1.202 per us, 2.7 mV) and seed 9 gives 61.8 mV for its single kick; every seed held on the schematic. The mismatch rows are run at code 7 only, so they do not cover a die at the code that its own trim chooses. |
| chaos stray capacitance | x carries 20.52% beyond its MIM units at tt against 10%, the spread is 8.84 points against 3 and a_drawn is 7.84% above the unit count against 5% |
| sign_delay | 6.67 to 7.30% of the time unit on the drawn block against 5% (3.95 to 4.17% on the schematic) |
| output-pair fault | the planted fault no longer reaches the drawn block, which layout/chaos.tcl wires without reading the schematic |
| crossings, ring duty | 48.653% at fs, 1.62 V, 85 C against 49 to 51 |
| five-stage ring | the fast ring is three steered cells, and the five-stage current-starved ring is not built yet |

## Plots

`make datasheet-png` draws the plots below from build/signoff/sonchaos, and from build/signoff/sonchaos_crossings when that run exists (scripts/datasheet_plots.tcl). The pictures here were drawn from the files of runs A and C.

![slow frequency against trim code](datasheet_trim.png)

At each corner's trim point the model's slow frequency rises with the code, and the search keeps code 4 at tt (1.975 MHz), 10 at ss_cold and 0 at ff_hot. At the ff trim point the model's multivibrator locks to its chaos at codes 3 and 4 and at codes 11 to 14, where the frequency stands still from one code to the next.

![slow period histogram](datasheet_periods.png)

The 64 slow periods of the extracted core at tt and the model's 20,000 periods, both at code 4, are drawn as normalised histograms. The model's sigma is 11.47% above the core's, inside the 20% of the model_agreement row.

![chaotic attractor](datasheet_attractor.png)

The chaotic states x and z of the whole macro at tt after 5 us show the double scroll of the jerk oscillator.

![ring duty](datasheet_duty.png)

The ring duty at the three corners and over the 20 ss_cold seeds stays within 49.8 to 50.4%, inside the 49 to 51% limits. Of the two crossings that run C keeps with the ring bench, fs at 1.62 V and 85 C lies outside them at 48.653%.

![poker statistic](datasheet_poker.png)

The poker statistic of every 20,000-bit block of the model stays inside 1.03 and 57 at the three corners, and below the stretch line of 46 (largest 43.12 at ff_hot). The bench judges the first 20 blocks against the limits and all 100 against the stretch line.
