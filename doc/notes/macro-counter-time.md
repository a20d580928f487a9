# Macro run time with the period counter

The period counter brought the mapped logic to 143 kit cells (1,756 transistors), 37 of them flip-flops clocked by clk at 50 MHz, where the logic before it had 23 cells. The whole-macro deck includes that netlist. `make sim` in a clean clone of commit 3a53371 stopped at the bench's 90-minute limit (86 CPU minutes) with no figure, against 25.4 CPU minutes for the same deck before the counter, and the whole run of that commit failed on the three macro rows.

## Where the time went

Copies of the macro deck cut to the first 3 us (reset released at 2 us) were run at tt, one thread each, with `rusage all` after the transient. Runs A to G below were made side by side on the eight cores.

| run | logic | clock | step cap | bypass | time points | iterations | device load (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| earlier study | 23 cells | on | 100 ps | off | | | | 306 |
| A | 143 cells | on | 100 ps | off | 33,472 | 138,136 | 908 | 1,241 |
| B | 143 cells | held low | 100 ps | off | 31,309 | 123,428 | 791 | 1,090 |
| D | 143 cells | on | 100 ps | on | 33,310 | 138,311 | 649 | 942 |
| E | 143 cells | on | 1 ns | off | 17,287 | 103,924 | | 875 |
| F | 143 cells | on | 1 ns | on | 17,230 | 104,754 | | 694 |
| G | 92 cells, one count register | on | 100 ps | off | 33,451 | 138,181 | | 797 |

Loading the devices takes three quarters of the time, and its cost per iteration follows the transistor count of the logic, switching or not: with clk held low (B) the run is only 12% shorter. So gating the counter's clock, the fix first proposed here, would not bring the time back. The 100 ps step cap set about 90% of the time points; without it the truncation error sets the steps, and the points halve.

Run G tried a counter with one count register for both the wait for the first slow edge and the measurement (92 cells). It saturates 2047 cycles after the first edge rather than after count_start when slow stops after one edge, so count_done could come up to 4094 cycles after count_start. That breaks the counter's requirement (2047 counted from count_start, R10) and the design keeps the separate register of cycles since count_start.

## Fix

The macro deck keeps the logic as designed and sets `.option bypass=1`, so a device whose terminal voltages did not move is not loaded again, and `tran 1n`, so that the truncation error and the sources' breakpoints set the steps up to 1 ns. Run F, with both, took 694 s for the first 3 us, 56% of run A.

The first 3 us understate the whole run with steps up to 1 ns, because the truncation error allows long steps before the chaos and the ring are fully up. In the whole run of commit be197ed the three macro runs took 89.7, 74.1 and 92.8 minutes of wall time at tt, ss_cold and ff_hot, on eight cores with up to twelve jobs; `make sim` in another clean clone beside it took about 88 minutes at tt. They gave 22, 17 and 29 bits with 9, 8 and 12 in the minority, and 290.95, 252.5 and 368.0 uA, against 22, 16 and 29 bits, 8, 7 and 13 in the minority and 277.0, 241.0 and 348.3 uA in the run of fd86d6b before the counter (100 ps cap, no bypass).

## Clock gate

The period counter's registers are now clocked through the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), enabled while count_start or counting is high. The counter no longer needs its own hold logic, and the logic maps to 125 cells (37 flip-flops and the gate, 1,654 transistors, 1,456 um2). The macro deck holds count_start low, so after reset the counter's 29 flip-flops and their logic rest for the whole run.

Runs H to K were made on the machine of the whole runs below, one thread each, with `rusage all` after the transient. H and I are the macro deck cut to its first 3 us. J and K are the logic alone for 3 us with an ideal supply, clk running, slow at 2 MHz and count_start low.

| run | logic | time points | iterations | device load (s) | CPU (s) |
|---|---|---|---|---|---|
| H | 143 cells, counter on clk (as run F) | 17,230 | 104,754 | 818 | 1,144 |
| I | 125 cells, counter gated | 17,159 | 103,253 | 844 | 1,191 |
| J | logic alone, 125 cells, counter gated | 18,785 | 78,279 | 430 | 651 |
| K | logic alone, 143 cells, counter on clk | 18,747 | 77,394 | 500 | 752 |

Run H has exactly the time points and iterations of run F and took 1.65 times its CPU time, so this machine is that much slower than the one of runs A to G. In the macro the gate saved nothing (I against H). On the logic alone it saved 13% (J against K, with K run beside a whole CI run). The counter at rest still costs most of its devices' load, and the gated logic alone took more than half of run I's CPU time.

## Co-simulated logic at ss_cold and ff_hot

The macro bench (benches/macro.tcl) keeps every device on transistors at tt. At the other corners it keeps the sampler flip-flop and the first stage of the slow synchroniser as kit cells on transistors and runs the other 123 cells of the mapped netlist in Icarus through ngspice's d_cosim (tcl/cosim.tcl). Icarus uses the kit's functional cell models with a 1 ns clock-to-output delay in every flip-flop. The bridges switch at VDD/2, in 1 ps into the logic and with 100 ps edges out of it, so the transistor flip-flop's clock-to-output delay keeps the synchroniser's order. ngspice lowers trtol from 7 to 1 when an XSPICE device is present, so the deck sets `xtrtol=7` to keep the step control of the transistor runs. The bench fails if the bits differ from the slow rising edges of the window by more than one. The supply current of a co-simulated run leaves out the current of the 123 digital cells.

The three whole runs below were made with `signoff sim` on one thread each, on a machine shared with three to ten other simulations. The CPU minutes are those of the signoff command, with the extraction of the drawn blocks and the Icarus build.

| corner | logic | CPU minutes | wall time | bits | minority bits | slow rising edges | supply current (uA) |
|---|---|---|---|---|---|---|---|
| tt | transistors, counter gated | 122.5 | 2:02:41 | 22 | 3 | 22 | 278.18 |
| ss_cold | co-simulated | 20.3 | 0:20:44 | 17 | 8 | 16 | 238.75 |
| ff_hot | co-simulated | 29.4 | 0:30:18 | 29 | 14 | 30 | 346.26 |

At tt the sampled bits were 1111111111111111110001, three in the minority against nine in the run of be197ed, which met the row's least of 3 exactly. The supply current at tt fell from 290.95 uA at be197ed to 278.18 uA with the counter's clock gated.

The tt run took 122.5 CPU minutes against the 40 that the plan allows, and alone it is longer than the 75 minutes of wall time that CI aims at. The co-simulation brought ss_cold and ff_hot to 20 and 29 minutes. The bench's time limit is 185 minutes, 1.5 times the tt run's wall time.

## Step control and window at tt

The bits now count from 3 us, once slow and the chaos run, and the tt run stops at 12.5 us, about 21 slow periods at code 7; the co-simulated runs stop at 16 us. A copy of the 3 us cut with `.option reltol=3e-3` took 6,991 time points against 12,762 and 907 s of CPU against 1,144 to 1,191 s, since the iterations fell by only 17%. The tt run takes that setting: it is a functional run, and the figures that rest on accuracy (duty, period sigma, growth) come from their own benches at the default. Through the command bench (`signoff sim signoff/sonchaos.toml macro --corner tt`, raised priority, beside a whole CI run) it took 76.2 CPU minutes and 77 minutes of wall time, and gave 20 bits with 7 in the minority and 275.99 uA.

A run at the default reltol with a stop at 12.8 us started in that CI run at once, on a raised priority, and had used 36.5 CPU minutes after 39 minutes of wall time when it was stopped for the run above. Without it the CI run took 98 minutes (81 for the main configuration's rows with 36 jobs on the 8 cores, 15 for its faults), so CI was then longer than the plan's 75 minutes, and ci_time stood in signoff/pending until the run at 2d4d6c4 (below).

## Ideal supply at tt

The macro deck fed the macro through 1 ohm from the ramp source, so the supply node of the whole logic could move with each current pulse of the ring, which keeps bypass from skipping resting devices (the node's movement was not measured). Copies of the tt deck (reltol 3e-3) cut to the first 4 us were run side by side on one thread each, with `rusage all`:

| run | supply | integration | time points | iterations | device load (s) | analysis (s) |
|---|---|---|---|---|---|---|
| L | ramp through 1 ohm | trapezoidal | 10,396 | 126,042 | 677.8 | 897.0 |
| M | ramp, ideal | trapezoidal | 10,576 | 129,562 | 482.1 | 692.3 |
| N | ramp, ideal | gear | 20,742 | 159,299 | 572.1 | 854.0 |

The ideal ramp (M) took 23% less time than L with the same points and iterations, so the deck now ramps the supply pin itself; gear integration doubled the points (N). The supply current is still read from the ramp source. On a 6 us core run (core benches' deck at tt) the ideal ramp with bypass saved only 12% (7.51 to 6.64 s), so the core benches keep their deck and the figures of their chaotic runs.

With the ideal ramp the whole tt run (`signoff sim signoff/sonchaos.toml macro --corner tt --samples 0 -j 1`, beside seven other bench runs) gave 20 bits with 4 in the minority and 276.24 uA. `make sim` in a fresh clone of 9594134 gave the same bits and current in 39.3 minutes of wall time (39.1 CPU minutes with the builds and the package install, beside an eight-core grid run). Alone in the clone of 2d4d6c4 (`signoff sim ... --samples 0 -j 1`, beside nine shorter bench runs that ended within 8 minutes) it took 32.6 CPU minutes, under the plan's 40. The whole `.ci/run` at 2d4d6c4 took 47.5 minutes of wall time on 8 cores, inside the plan's 75, with the same tt figures; its co-simulated runs gave 10 of 22 bits in the minority and 238.4 uA at ss_cold and 17 of 38 and 345.7 uA at ff_hot.
