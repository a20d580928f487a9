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

The macro deck keeps the logic as designed and sets `.option bypass=1`, so a device whose terminal voltages did not move is not loaded again, and `tran 1n`, so that the truncation error and the sources' breakpoints set the steps up to 1 ns. Run F, with both, took 694 s for the first 3 us, 56% of run A. The bench's time limit is 150 minutes, to keep a margin for a loaded machine.

The first 3 us understate the whole run with steps up to 1 ns, because the truncation error allows long steps before the chaos and the ring are fully up. In the whole run of commit be197ed the three macro runs took 89.7, 74.1 and 92.8 minutes of wall time at tt, ss_cold and ff_hot, on eight cores with up to twelve jobs; `make sim` in another clean clone beside it took about 88 minutes at tt. They gave 22, 17 and 29 bits with 9, 8 and 12 in the minority, and 290.95, 252.5 and 368.0 uA, against 22, 16 and 29 bits, 8, 7 and 13 in the minority and 277.0, 241.0 and 348.3 uA in the run of fd86d6b before the counter (100 ps cap, no bypass). The limit was 120 minutes in that run, and is now 150 for a margin of 60% over the slowest run; the run time rests on the counter's transistor count, so a smaller counter is the next lever if it has to come down.
