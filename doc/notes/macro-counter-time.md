# Macro run time with the period counter

The period counter brought the mapped logic to 143 kit cells, 37 of them flip-flops clocked by clk at 50 MHz, where the logic before it had a few flip-flops on clk. The whole-macro deck includes that netlist, so every clk edge now switches the clock buffers of 33 more flip-flops inside the transistor run.

A macro run at tt alone, started at 15:02 on an otherwise light machine, had not finished after 48 minutes and was stopped, against 25.4 CPU minutes for the same deck before the counter. In the whole run of commit 3a53371 the three macro runs (tt, ss_cold, ff_hot) were still running after 61 minutes beside a `make sim` macro run, where the earlier whole run needed 21 to 22 minutes of wall time for them. The bench's limit is 90 minutes.

Two study copies of the macro deck, cut to the first 3 us (reset released at 2 us), ran side by side at tt: with the logic of commit f88f904 (23 kit cells) it took 5.1 minutes of wall time, with the logic of 3a53371 (143 cells) 19.5 minutes. `make sim` in a clean clone of 3a53371 then stopped at the bench's 90-minute limit (86 CPU minutes) with no figure, so the macro rows (function_tt, function, supply_current) and `make sim` fail until the run time is brought back.

## Cause and fix

The cause is the counter in the transistor run, which the 3 us comparison shows; whether its clock load or its size dominates was not separated. The likely part is the clock load: its flip-flops are idle while count_start is low, but their clock pins still switch at 50 MHz. Not fixed yet. The fix to try first is to stop the counter's clock while no measurement runs (an enable on the counter's registers that the mapping turns into a kit clock gate, sky130_fd_sc_hd__dlclkp), so that the macro run switches only the sampler, the synchronisers and the capture on clk, and to record the macro's CPU time again at tt and ss_cold.
