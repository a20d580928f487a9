# Real-number model of the macro

The model in model/sonchaos_model.sv solves the chaos oscillator's state equations, lets the multivibrator's timing capacitor integrate the trimmed current and the chaos current, and samples a ring phase at each rising edge of slow. Every coefficient is fitted from block runs at one corner (tcl/model.tcl, benches/model_blocks.tcl), and the slow period sigma is never a parameter. `make model` builds it with Verilator as build/model/sonchaos_model.

## Equations

The chaos states are the differential voltages x, y and z of the block's three integrators.

    x' = kxy sat(y) - lx x
    y' = kyz sat(z) - ly y
    z' = -(kzx sat(x) + kzy sat(y) + kzz sat(z)) + ks tanh((x(t - d) - xs) / ws)
    sat(u) = W tanh(u / W), or u where W is written as zero

The sign term reads x a delay d ago, because the gain stage and the steered pair take that long to follow x (see Sign stage of the model without its delay). The equations are integrated by RK4 at a fixed 1 ns step, and x is kept in a history for the delayed term.

The output pair steers its tail ima into a and b.

    g = clamp(gs tanh(x / (wg sqrt(ima / ima_fit))) + gb, -1, 1)
    ia = ima (1 + g) / 2,  ib = ima - ia
    I0 = Iu (n + code),  ima = r I0

While slow is high the capacitor carries I0 + ia, and while it is low I0 + ib. When the charge since the last switch reaches Q, the model waits td and switches. A negative fitted td lowers the switching charge by |td| times the present current instead (see Negative multivibrator delay). A steady current I then gives a period T = 2 Q / I + 2 td.

The fast signal is a phase that advances by f dt each step and is kept within one cycle, high while it is below the duty. A rising edge of slow samples it at the edge's time within the step. The period counter follows the logic: a two-flop synchroniser of slow on a 50 MHz clock and a count of clock cycles from one synchronised rising edge over the next 16, saturated at 2047.

The chaos runs free of the multivibrator in the model. The chaos block driven at a and b by the multivibrator's waveform shows no path from a and b back into x, and the correlation of x with the phase of slow that the core shows comes from the multivibrator's timing, which the model has as well (see Model slow period sigma above the transistor core).

## Parameters

| name | symbol | unit | block run |
|---|---|---|---|
| bias_unit | Iu | A | bias block alone at every code (operating point, a at 0.7 V, ima at 0.55 V) |
| bias_offset | n | units | as bias_unit |
| tail_ratio | r | 1 | as bias_unit |
| chaos_kxy, chaos_kyz | kxy, kyz | 1/s | chaos block alone, 6 us on a 0.5 ns grid, linear least squares on central differences after 1.5 us |
| chaos_lx, chaos_ly | lx, ly | 1/s | as chaos_kxy |
| chaos_kzx, chaos_kzy, chaos_kzz | kzx, kzy, kzz | 1/s | as chaos_kxy |
| chaos_ks | ks | V/s | as chaos_kxy |
| chaos_sat_width | W | V | as chaos_kxy, golden-section search on the summed residual from 0.03 to 10 V |
| sign_offset, sign_width | xs, ws | V | sign stage dc sweep, tanh plus a line fitted within 0.25 V |
| sign_delay | d | s | chaos block, golden-section search on the z residual from 0.1 to 30 ns |
| steer_gain, steer_width, steer_bias | gs, wg, gb | 1, V, 1 | chaos block, (ia - ib) / (ia + ib) against x |
| steer_tail | ima_fit | A | chaos block, mean of ia + ib |
| mvib_charge, mvib_delay | Q, td | C, s | multivibrator alone with both sinks at 2 I0 of code 0 and of code 15, ten periods each |
| ring_freq, ring_duty | f, duty | Hz, 1 | ring bench at the corner |

The chaos block runs with its bench currents (ich 10 uA, ima from the bias run at code 7) and a and b held through 1 kohm at 1.0 V. The model takes the file as `name = value` lines (lines starting with # are comments) and stops on a missing or unknown name.

| plusarg | meaning |
|---|---|
| +params=FILE | parameter file |
| +code=N | trim code, 0 to 15 |
| +start=N | chaos start state, a fixed generator seeded by N (default 0) |
| +bits=N, +bits_out=FILE | N sampled bits, one line of 20,000 characters a block |
| +periods=N, +periods_out=FILE | N slow periods in seconds |
| +counts=N, +counts_out=FILE | N period counter reads, back to back |
| +step_ps=N | integration step (default 1000) |

The model starts 10 us before the first edge it reports, so the chaos has left its start state.

## Model bench

benches/model.tcl fits the model at 1.8 V and 27 C with the corner's models and runs the production trim search (tcl/trim.tcl) on it, eight counter reads a code. It then fits again at the corner and runs 100 blocks of 20,000 bits at the chosen code, as two runs of 50 blocks from start states 1 and 2 side by side. The first 20 blocks give poker_max and poker_min, all 100 give poker_max_100. At tt it also runs the transistor core at the corner and the chosen code for 4 + 64 slow periods and compares the sigma of those 64 with the model's over 20,000 periods. CPU times are taken from the kernel's account of the bench's children (bench_cpu_s, ngspice and the model) and from /usr/bin/time around the model runs (model_cpu_s).

Figures of the model fitted from the extracted chaos oscillator and multivibrator:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| chosen code | 4 | 10 | 0 | |
| poker_max, 20 blocks | 28.17 | 32.62 | 38.16 | at most 57 |
| poker_min, 20 blocks | 7.33 | 10.50 | 8.49 | at least 1.03 |
| poker_max_100, 100 blocks | 37.57 | 32.86 | 43.12 | at most 46 |
| monobit, 20 blocks | 9887 to 10179 | 9905 to 10125 | 9941 to 10141 | printed |
| runs test passed, 20 blocks | 20 | 20 | 20 | printed |
| longest run, 20 blocks | 18 | 17 | 17 | printed |
| model slow frequency (MHz) | 1.9483 | 2.0059 | 2.1651 | |
| model slow period sigma (ns) | 79.06 | 53.02 | 65.10 | |
| model slow period sigma (%) | 15.40 | 10.63 | 14.09 | |
| transistor core sigma, 64 periods (ns) | 63.71 | | | |
| transistor core frequency (MHz) | 1.8690 | | | |
| sigma_error_pct | 24.09 | | | at most 20 |
| model CPU (s) | 140.7 | 134.3 | 125.9 | |
| bench CPU, ngspice and model (s) | 371.6 | 261.7 | 257.8 | |
| bench wall time (s) | 320.8 | 213.7 | 215.1 | |

The sigma agreement at tt is not met (see Model slow period sigma above the transistor core). The model's frequency at code 4 is 4.2% above the core's, and the model chose code 4 where the transistor search of the jitter bench chose code 6 (11 and 0 against the model's 10 and 0 at ss_cold and ff_hot). The ff_hot search on the model gives equal frequencies at codes 3 and 4 (2.498 MHz) and at codes 12 and 13 (3.745 MHz), so the model's multivibrator locks to its chaos at those codes with the fit at the ff trim point (1.8 V, 27 C), as the first circuit did at ff_hot.

## Tests

tests/model.test recovers known coefficients from synthetic signals (an integrated jerk equation with a delayed sign term, a sign sweep, a steered pair, two multivibrator periods, bias currents) and refuses garbled or short inputs. tests/model_search.test runs the trim search on the model from 10 chaos start states with tests/cases/model_tt.params, fitted at tt, and requires the chosen codes to span one step at most. They chose codes 4 and 5.
