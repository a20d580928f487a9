# Macro run time with the drawn chaos oscillator

The macro bench simulates 15 us of the whole macro, and the ring sets its step, so a run holds about 1.6e5 time points whatever the netlist. With the chaos oscillator's first drawing in the macro, one run at tt took 59.8 CPU minutes, against about 30 with the chaos oscillator's schematic. The step count did not change. Every time point cost twice as much, because the drawn block added about 950 equations and 4,000 linear elements to the matrix.

## Where the time went

The bench's own deck was run for its first 1.4 us, with `rusage all` after the transient, once with each chaos netlist.

| | chaos schematic, Sparse 1.3 | first drawing, Sparse 1.3 | first drawing, KLU |
|---|---|---|---|
| circuit equations | 2,671 | 3,615 | 3,615 |
| fill-in non-zeroes | 2,688 | 5,456 | 8,951 |
| time points | 15,115 | 15,119 | 15,114 |
| iterations | 50,434 | 50,441 | 50,400 |
| load (s) | 110.4 | 190.4 | 139.6 |
| factor (s) | 28.4 | 71.7 | 23.6 |
| solve (s) | 6.7 | 17.5 | 5.7 |
| truncation error (s) | 6.5 | 19.6 | 17.6 |
| CPU (s) | 165 | 328 | 209 |

Each resistor piece is the kit's subcircuit of two resistors, two capacitors and an inner node, and each joint between pieces carries coupling capacitors to the neighbouring pieces and to the channel tracks above the row. The first drawing held 436 pieces (48 for each 2600 um sense resistor) and 2,393 wiring capacitors, 2,075 of them on a joint, against 22 resistors in the schematic. Most of the capacitors on joints are below 0.05 fF, but each one is still loaded and checked at every iteration.

## Changes

The macro deck sets `.option klu`. KLU factors this matrix three times faster than Sparse 1.3 and leaves the step control alone. On the first drawing the two solvers gave the same figures (table below). Their chaotic states stayed within 0.07 mV of each other up to 4 us and parted by 1 mV at 4.35 us, as two runs of one chaotic circuit must, so the sampled bit strings differ while their counts agree.

| macro figure at tt, first drawing | Sparse 1.3 | KLU |
|---|---|---|
| bits | 18 | 18 |
| minority bits | 7 | 7 |
| slow rising edges, 5 to 15 us | 18 | 18 |
| supply current (uA) | 272.68 | 272.58 |
| mean slow period, 5 to 15 us (ns) | 532.1 | 550.4 |
| time points | 163,707 | 163,774 |

The mean periods differ by less than the standard error of 17 periods with a spread near 100 ns.

The chaos oscillator is now drawn with its six sense resistors in 29 pieces of 89.7 um and its two gain resistors in 5 pieces of 88 um, which share one row. The degeneration resistors have 8 pieces of 27.5 um and rb has 2. Rows are packed to 130 um, and the planned transconductor rows set the block's width of 146 um. The extracted block holds 226 pieces and 1,362 wiring capacitors (2.03 pF), and its area is 46,356 um2 against 46,897 um2 before. The multivibrator is drawn as before.

## Attempts

| chaos oscillator in the macro | solver | CPU minutes at tt |
|---|---|---|
| schematic, without wire loads (earlier whole run) | Sparse 1.3 | about 30 |
| first drawing | Sparse 1.3 | 59.8 |
| first drawing | KLU | 39.4 |
| long resistor pieces | KLU | 25.4 |

Every run was on one thread, on a machine shared with four to six other simulations. The last run gave 18 bits with 6 in the minority, 18 slow rising edges and 276.3 uA.

## Other benches on the drawn block

With the long pieces, the divergence bench took 2.5 CPU minutes for its three corners, the start-up bench 4.3 minutes for ss_cold and its 20 mismatch seeds, and the jitter bench 20.4 minutes for its three corners. These benches have no ring and a 2 ns step, or a short ring run, so they keep Sparse 1.3.
