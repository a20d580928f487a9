# Sonchaos

Sonchaos is a SKY130 hard macro that gives a processor's key-generation unit raw random bits at 2 Mbit/s. A source-coupled multivibrator runs near 2 MHz, and the currents of a third-order chaotic oscillator are added to its timing capacitor current, so its period jitters by many periods of a current-starved ring oscillator near 185 MHz. Each rising edge of the multivibrator output samples the ring in a kit flip-flop, and the bit is handed to the 50 MHz system clock. ngspice adds no noise in a transient, so every bit in the simulations below owes its value to deterministic chaos, and the entropy claim rests on the chaos alone.

```
 iref -> bias --+-- i0a, i0b, irep (trimmed, trim0..3) --------------------+
                +-- ich, ima -> chaos -- ia, ib -----------> A, B of mvib -> comparator -> inverter -- slow --+
                +-- iring -> ring (5 starved stages) -> buffer -- fast ----------------------> D   sampler   |
                                                                                                  CLK <------+
 clk, rst_n, count_start -> logic: slow synchroniser, bit capture, period counter (reserved) -> rnd, rnd_valid
```

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under spice/, each with an estimated wire-load file under spice/wires/. The logic is SystemVerilog in rtl/, mapped by Yosys to sky130_fd_sc_hd and written as a SPICE netlist of kit cells for the benches.

## Results

Every figure below is from the schematic (junction areas and estimated wire loads, no layout) at tt, 1.8 V, 27 C, trim code 7, made by `signoff sim signoff/sonchaos.toml BENCH --corner tt`. Limits are the specification's, except the two rows marked as the project's own.

| figure | value | limit | bench |
|---|---|---|---|
| slow mean frequency over 64 periods | 2.124 MHz | 1.7 to 2.3 MHz | jitter |
| slow period sigma | 138.1 ns, 25.6 fast periods | at least 6 fast periods | jitter |
| ring frequency | 185.2 MHz (5.400 ns) | | ring |
| fast to slow frequency ratio | 87.2 | at least 50 (stretch 75) | jitter |
| ring duty cycle at the sampler D pin | 50.10% | 49 to 51% | ring |
| chaotic state x, peak to peak, 4 to 5 us after the ramp | 841 mV | at least 100 mV | startup |
| rail-to-rail slow edges, 3 to 5 us after the ramp | 8 | at least 2 | startup |
| comparator output low | -0.003 V | | startup |
| replica loop phase margin | 70.4 deg at 2.62 MHz | at least 60 deg | stability |
| bits over 20 slow periods, lesser of ones and zeros | 20 bits, 9 | at least 3 | macro |
| supply current, whole macro | 218 uA | at most 500 uA | macro |
| x difference 2 to 3 us after a 1 mV kick (own row) | 775 mV | at least 100 mV | divergence |
| slow frequency at codes 0, 7, 15; ratio 15 to 0 (own row) | 1.355, 2.159, 2.403 MHz; 1.774 | ratio at least 1.23 | trim_span |

The whole `signoff run signoff/sonchaos.toml` (CI, schematic) gives these figures at the three corners. The jitter bench uses trim codes 7, 15 and 1 there, and the macro bench code 7.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slow mean frequency, trimmed (MHz) | 2.124 | 2.009 | 2.719 |
| slow mean frequency at code 7 (MHz) | 2.124 | 1.607 | 5.441 |
| slow period sigma (fast periods) | 25.58 | 4.81 | 0.075 |
| fast to slow ratio | 87.2 | 53.5 | 103.6 |
| ring frequency (MHz) | 185.2 | 107.5 | 281.8 |
| ring duty (%) | 50.10 | 51.35 | 50.02 |
| chaos peak to peak after start-up (mV) | 841 | 976 | 794 |
| slow full edges, 3 to 5 us | 8 | 6 | 22 |
| replica loop phase margin (deg) | 70.4 | 65.1 | 78.3 |
| minority bits, macro | 9 | 8 | 27 |
| macro supply current (uA) | 218 | 202 | 247 |
| x divergence after a 1 mV kick (mV) | 775 | 507 | 1.8 |
| code 15 over code 0 frequency | 1.774 | 1.537 | 1.500 |

The chaos is periodic at ff_hot and stays in one scroll at ss_cold, and the ring misses its duty at ss_cold (51.35% nominal, 50.35 to 52.78% over 20 mismatch seeds). These rows, and every part that is not built yet, stand in signoff/pending with their figures and reasons.

![macro run at tt](doc/macro_tt.png)

The macro transient above (`make sim`) shows the double-scroll attractor of the chaos states after start-up, the jittered slow output, and the captured bits with their rnd_valid pulses.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference current into the macro |
| clk | input | 50 MHz system clock |
| rst_n | input | reset, asserted low asynchronously, released on clk |
| trim0 to trim3 | input | slow frequency trim code, I0 = Iu (20 + code) |
| rnd | output | last sampled bit, in the clk domain, reset to 0 |
| rnd_valid | output | one clk cycle high for each new bit |
| count_start, count0 to count10, count_done | input, output | period counter, reserved (the outputs are tied low) |

## Benches

| bench | kind | content | CPU time at tt |
|---|---|---|---|
| ring | deck | bias, ring, output stage and duty loop loaded by the sampler flip-flop, 40 periods after 1.3 us of settling | 100 s a run (20 mismatch seeds are run too) |
| startup | deck | bias, chaos and multivibrator from a 1 us supply ramp through 1 ohm, 5 us | 6 s |
| stability | deck | replica loop opened at the amplifier output by a large inductor, ac | 2 s |
| jitter | command | a ring run, then 4 + 64 slow periods at the corner's code | 53 s |
| divergence | command | two core runs, one with x moved by about 1 mV at 5 us | 13 s |
| trim_span | command | 16 slow periods at codes 0, 7 and 15 | 57 s |
| macro | deck | whole macro with the logic netlist, 50 MHz clock through 50 ohm, 15 us | 10.1 min |

The macro run holds about 420 transistors, two thirds of them in the logic's kit cells, and the ring switches about 5,600 times in its 15 us. Its print step of 100 ps is also its largest time step. With 50 ps the run at tt took 18.3 CPU minutes, above the plan's 15, and with 100 ps it takes 10.1 (`make sim`) and gives the same count of minority bits, 9 of 20. Its `minutes` is 25, to leave room for the faster ring at ff_hot.

The jitter bench uses a provisional trim code for each corner (tt 7, ss_cold 15, ff_hot 1) until the trim search on the model exists.

## Use

`make sim` builds the logic netlist, runs the macro bench at tt and writes doc/macro_tt.png (it needs gnuplot). `make test` builds everything from source, prints the pending list, runs `signoff run` on every configuration in signoff/ and runs the Tcl tests of the measurement code.

```
make sim
make test
```

The project needs `signoff`, the sign-off command of this machine image, together with ngspice, Yosys (with read_slang) and the sky130A PDK under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the pending list is empty the verdict is SIGNOFF OPEN at best.

## Documents

doc/design_review.rst holds the review of the plan, with the test that covers each finding. doc/notes/ holds a short note on each design failure met so far, with its cause and fix.
