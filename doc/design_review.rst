Design review
=============

The plan was reviewed before any circuit existed, by arithmetic on the kit's model files and without simulation. A second reading of the plan added the cases C1 to C4, the review of revision 2 added R11 to R15, and the review of the drawn core and of revision 3 added D1 to D5 and R16 to R20. The findings of that last round whose covering benches are not built yet (D3, D4, R17 to R19) are left out of the table until they are. Each finding below shows a failing case in the plan, the change that answers it, and the bench or run that covers it now. A finding whose covering test belongs to a part that is not built yet says so, and that part is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - A cross-coupled steering pair with a tail larger than 2 I0 + Ima keeps its side after M1 and M2 swap, so the drains never cross and slow stops. A smaller tail leaves f almost independent of I0.
     - high
     - No steering pair. The drain loads are triode pfets whose gate comes from a replica loop holding a drop of Vref = Iref Rref, so f = (I0 + Ima/2) / (4 C Vref). M1 and M2 are sized for gm Rload of at least 2.
     - stability bench (loop_stability) at every corner; the trim_span bench runs codes 0, 7 and 15 at every corner (trim_follows_code)
   * - R2
     - A five-transistor comparator with its inputs near VDD has an output low of 0.7 to 1.0 V, near the inverter's threshold, so slow never reaches the rails.
     - high
     - nfet-input comparator with a mirror load, a pfet common-source second stage with an nfet sink, then the output inverter.
     - startup bench at every corner (startup_slow counts rail-to-rail edges and prints comp_low_v)
   * - R3
     - With ia + ib fixed, chaos slower than a period cancels between the two half periods. At a swing of half of I0, sigma/T is 3 to 6%, about 4 fast periods.
     - high
     - MA1 and MA2 are steered fully from a tail of 2 I0 taken from the trimmed mirror. The chaos spectral peak is placed at 0.5 to 1 times the slow frequency. The sigma budget is 10% of the period.
     - jitter bench at every corner (sigma_fast_periods); model agreement once the model exists
   * - R4
     - A 4-bit trim spanning 0.70 to 1.35 of the typical frequency cannot keep its steps under 5%, and one 16-period count scatters by about 2.5%.
     - medium
     - I0 = Iu (20 + code), 0.74 to 1.30 of tt, steps of 2.9 to 5%. The search averages 8 counter reads a code.
     - the production search (tcl/trim.tcl, tests/trim.test) averages 8 modelled counter reads a code; `make trim` writes doc/trim_table.md with f at all 16 codes for each set of models; tests/model_search.test runs the search from 10 chaos start states and the code moves by one step at most
   * - R5
     - A trim table keyed by the FET process alone gives a die with its passives at the other corner a code 27% off, and the held-code drift over supply and temperature was never tested.
     - medium
     - The table is keyed by each corner's models (process, res, cap), crossings included. The search runs at 1.8 V and 27 C with those models, and the code is then held.
     - the jitter bench fits the model at 1.8 V and 27 C with the corner's models, searches on it, prints the drift of the held code on transistors (drift_pct) and confirms the code at the corner (slow_freq); `make trim` covers the crossings' models; crossing runs
   * - R6
     - Small starving devices give a ring duty sigma of about 0.6% over mismatch at ss_cold, so few 20-seed draws keep every seed within 49 to 51%.
     - high
     - Duty sigma budget 0.3%: starving nfets of at least 8 um2, pfets of at least 20 um2, and a buffer threshold sigma of at most 7 mV.
     - ring bench over 20 seeds at ss_cold (ring_duty_mismatch)
   * - R7
     - The whole-macro transient needs about 3e5 steps and 9 to 30 CPU minutes, against a 15-minute budget.
     - high
     - Ring limited to 150 to 250 MHz, period counter kept out of the transistor netlist until it is built, the macro bench timed and given its minutes.
     - macro bench at tt, its CPU time in the README
   * - R8
     - 100 blocks of 20,000 bits are 2e6 slow periods; an interpreted model takes 12 to 60 minutes a corner.
     - medium
     - The model is compiled with Verilator, and the binding 20-block figures come from the first 20 of the 100 blocks.
     - model bench at every corner; one run at tt took 140.7 CPU seconds in the model and 371.6 in all (doc/notes/model-run-time.md)
   * - R9
     - A reset released while slow is high gives a false rising edge two clk cycles later, capturing raw before any sample.
     - medium
     - The synchroniser and edge-detect flops reset to 1, rnd resets to 0, and rnd_valid rises only after a true slow edge.
     - Icarus reset test with slow held high through the release, on the mapped netlist and the RTL (logic bench)
   * - R10
     - If slow stops, the period counter waits forever, count_done never rises and the trim procedure hangs.
     - medium
     - The counter saturates at 2047 counted from count_start and raises count_done then.
     - Icarus reset test with slow stopped low after count_start, and slow paused for 45 to 60 us in the logic bench's random run
   * - C1
     - No figure tells chaos from a periodic state. The nonlinear slope is a transistor gm, which moves with temperature far more than the resistors, so a corner can settle on a period-two cycle whose alternating periods still pass the sigma, start-up and poker rows.
     - high
     - A row of the project's own, chaos_divergence, runs the core twice and moves x by about 1 mV in one run. A chaotic state grows the difference to the attractor's size within 2 us, a periodic one keeps it near 1 mV. The model must fit every coefficient of its equation, the nonlinearity included, from the block runs at each corner. The first circuit's schematic gave 775, 507 and 1.8 mV at tt, ss_cold and ff_hot, so its ff_hot state was periodic. The last whole run, with the chaos oscillator and the multivibrator extracted, gives 19.6, 48.6 and 427.4 mV, and 8 of 20 ss_cold seeds under 100 mV, so the drawn core is near-periodic at tt and ss_cold and both divergence rows are on the pending list (doc/notes/chaos-divergence-extracted.md).
     - divergence bench at every corner (chaos_divergence); the model bench fits every coefficient of the chaos equation, the sign stage's shape and delay included, from the block runs at its corner (doc/model.md)
   * - C2
     - Fully steered chaos switches the capacitor current between I0 and 3 I0 with opposite signs in the two half periods, so the multivibrator might lock to a chaos tone, and the untrimmed chaos frequency would then set the slow frequency at every code.
     - high
     - Confirmed by the first circuit. Where its chaos was periodic the multivibrator locked to it: at ff_hot code 7 gave 5.4405 MHz and code 1 gave 2.7194 MHz (exactly 2:1), and at one crossing codes 0, 7 and 15 all gave 4.00 MHz. Its own row trim_follows_code passed there with a lock ratio of 1.50, so a span alone cannot tell a locked multivibrator. The fix is revision 2: a chaos core whose coefficients are ratios, so it stays chaotic at every corner, a modulation depth of 12 to 20% of the period, and two step ratios per code range held as rows.
     - trim_span bench (64 periods a code) at every corner and crossing (trim_step_low, trim_step_high); divergence bench at every corner, crossing and ss_cold seed (chaos_divergence, chaos_divergence_mismatch)
   * - C3
     - The duty bench loads the ring buffer with the sampler directly, but the stock flow may buffer the fast port or add hold buffers on it. A buffer with 70 ps between its rise and fall delays moves the duty by about 1% at 200 MHz.
     - medium
     - The flow script must keep the fast net free of buffers, and the flow bench must fail unless the routed netlist joins the fast port straight to the sampler's D pin.
     - flow bench (flow_setup_slack, flow_hold_slack, flow_violations), which exits with an error and gives no figure when the check fails. The fast net is marked dont_touch for the whole flow. Without the mark the stock port buffering put a delay buffer on fast, and the check failed as it should
   * - C4
     - The start-up row counted slow edges from 0 to 5 us, so the edge that the supply ramp carries through the output inverter and the comparator's first flip made two full edges with no oscillation at all.
     - medium
     - Only full edges between 3 and 5 us after the ramp starts are counted, and at least two are still required.
     - startup bench at every corner (startup_slow)
   * - R11
     - A divide-by-two toggle's duty error is its output's rise delay less its fall delay. The kit flip-flop's clock-to-Q rise and fall differ by 75 to 100 ps at ss, -40 C, 1.60 V, so the sampled signal at 183 MHz would sit near 48.5% at ss_cold before mismatch.
     - high
     - No toggle. A duty-cycle loop compares the average at the sampler D pin with VDD/2 and trims the ring's output stage, so it also removes the skew of the stage after the ring. The loop is in the stability bench.
     - ring bench at every corner, crossing and ss_cold seed (ring_duty, ring_duty_mismatch); stability bench (loop_stability, the lowest margin of both loops)
   * - R12
     - A toggle needs the ring at 300 MHz or more for 150 MHz sampled, about 28 CPU minutes for the macro at tt and 31 at ss_cold.
     - high
     - The duty loop keeps the ring at the sampled frequency, 150 to 300 MHz.
     - macro bench time at tt and ss_cold, in the README: 22 and 21 minutes of wall time in the last whole run (three corners at once beside one `make sim`), with both drawn blocks extracted and the KLU solver; 25.4 CPU minutes at tt in a run of its own on a loaded machine (doc/notes/macro-extracted-chaos-time.md)
   * - R13
     - The jerk form's chaotic band needs a sign transition within 10% of its step. A bare pair's transition is about 150 mV at 27 C, which asks x for about 2.5 V differential, while 1.62 V leaves about 1 V.
     - medium
     - A gain stage of at least 4 ahead of the sign pair, or form (b) is dropped unless its measured band holds 15% either way.
     - sign bench (dc sweep of x with y and z held, chaos block from its schematic), run by `signoff sim signoff/sonchaos.toml sign --corner CORNER`: the 10 to 90% transition is 25.7 mV at tt, 30.4 mV at ff_hot and 22.6 mV at ss_cold, 13.8%, 13.0% and 15.1% of the sign step in units of x (2 x 93, 117 and 75 mV), above the 10% of the plan. The gain stage's loads give a gain near 8. The start-up bench's x swing at ss_cold on the schematic (295 mV peak to peak, about 2 units either side) stays inside the x pair's linear range (about 0.3 V). Form (b) is kept on its measured band (`make chaos-band`, doc/chaos-band.md)
   * - R14
     - At 20% period sigma a 12-period mean scatters by 5.8%, so a 10% window on the code step ratios cannot tell a pulled multivibrator from scatter.
     - medium
     - trim_span averages 64 periods a code.
     - trim_span bench at every corner and crossing
   * - R15
     - The kit's passives alone move f from 0.79 to 1.30 of tt, so I0 = Iu (20 + code) has almost no range to spare, and a step ratio of 1.17 leaves code 15 near 1.85 MHz at the ss trim point, under 1.7 MHz after drift.
     - medium
     - Step ratios of at least 1.24 (code 0 to 7) and 1.20 (7 to 15) as project rows; the code must reach 2.0 MHz within half a step at both trim points with a code to spare, with the trim widened to Iu (18 + code) if needed.
     - trim_span bench at every corner and both trim points (trim_step_low, trim_step_high); the jitter bench's trim search
   * - D1
     - The drawn chaos block is not the designed one: 164 to 244 fF of tracks on each state move a from about 0.34 to about 0.42, and the 2600 um sense resistors become distributed lines on the states. A 1 mV kick grew to 19.6 mV at tt and 48.6 mV at ss_cold in the row's window, and under 100 mV in 8 of 20 ss_cold seeds.
     - high
     - The states' common mode is sensed by MOS pairs against 0.65 VDD and no poly resistor sits on a state (doc/notes/chaos-common-mode.md). The block is drawn by its own floorplan script, layout/chaos.tcl, with each transconductor beside the state it drives and mirrored halves. Against the 10% stray budget the devices alone carry too much: x carries about 17% with the small pairs of the first revised cut and more with the 4 um2 pairs that mismatch needs (doc/notes/chaos-mismatch-pairs.md), so the stray rows are open.
     - chaos_alone ac run on the drawn block (state_stray, state_stray_spread, a_drawn in signoff/sonchaos_chaos.toml, pending); divergence bench at every corner and seed; `make chaos-band BAND_ARGS=drawn`
   * - D2
     - At fs, 1.98 V, 85 C the chaos rests on an equilibrium (x at -94 mV, the states' common mode 0.2 to 0.3 V below VDD, the pfet loads out of saturation), and no configuration ran that point.
     - high
     - Every process at both supply and temperature extremes is run by `make crossings`, and the point is kept in CI's crossings configuration. The states' common mode is held at 0.65 VDD by a MOS loop, and the start-up bench prints the state loads' margin above saturation (chaos_load_margin_mv, at least 100 mV at ff_hot and at fs, 1.98 V, 85 C).
     - startup bench at fs_hot_high in signoff/sonchaos_crossings.toml (startup_chaos, chaos_load_margin) and at ff_hot (chaos_load_margin); every bench of the grid at every point in doc/crossings.md
   * - D5
     - One kick decides the divergence row, and one trajectory of a chaotic flow is a poor statistic: the same bench gave 19.6 mV at tt and 240 to 380 mV at nearby points. The model agreement compares 20,000 model periods with 64 transistor periods, whose sigma scatters by about 9%.
     - medium
     - The divergence bench kicks x by about 1 mV at 8 instants from 3.48 to 8.8 us (4 in a mismatch sample) and prints growth_per_us, the median over the kicks of ln 30 over the time the x difference takes to reach 30 mV. The agreement over at least 256 transistor periods belongs to the model's refit and is not built yet (model_agreement is pending).
     - divergence bench at every corner, every point of the grid and every ss_cold seed (chaos_growth, chaos_growth_mismatch); doc/notes/chaos-growth-bench.md
   * - R16
     - A growth target of 4.6 per us needs a time unit 2 to 2.5 times shorter, and the one faster core measured gave 5.65 fast periods of sigma at ss_cold, under the specification's 6.
     - high
     - The growth row is set at 1.6 per us, ln 2 times 2.3 MHz. The time unit and the output pair's depth were chosen from one sweep (doc/growth-sweep.md, scripts/growth_sweep.tcl) that prints growth_per_us, sigma, both step ratios and the scroll rate together at tt, ss_cold, ff_hot and ff_cold. On the first revised cut (small pairs), 4 and 9 units of 6 um square with the present depth met every budget at the four corners, 0.7 of that capacitance missed sigma at ff_cold (9.65%), and a deeper pair lowered the slow frequency and lost the trim steps. The kept circuit has the same units and depth with 4 um2 pairs, whose gates slow the states a little; the sweep was not repeated on it.
     - `make growth-sweep`; chaos_growth and chaos_growth_mismatch rows; jitter and trim_span benches at every corner
   * - R20
     - The full crossing grid in CI, eight-kick divergence over seeds and the macro add up to about 650 CPU minutes, over 80 minutes on eight cores.
     - high
     - `make crossings` runs the whole grid and records it; CI's crossings configuration keeps only the points where a row once failed, each with the shortest bench that showed it, and runs beside the main configuration. The period counter's clock is gated with the kit's clock-gate cell, and the macro's ss_cold and ff_hot runs co-simulate the logic beyond the sampler and the synchroniser's first stage.
     - the whole `.ci/run` in a fresh clone on eight cores, timed in the README: 47.5 minutes at 2d4d6c4, with the tt macro on transistors (32.6 CPU minutes at reltol 3e-3 to 12.5 us with an ideal supply ramp) and the crossings configuration of 14 points beside the main one. The gated clock alone saved nothing, because every device is loaded at every time point (doc/notes/macro-counter-time.md); doc/notes/crossings-ci-points.md
