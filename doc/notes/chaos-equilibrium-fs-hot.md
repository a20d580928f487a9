# Chaos at rest at fs, 1.98 V, 85 C

The start-up bench at fs, 1.98 V, 85 C with typical passives (`signoff sim` of the grid configuration on the circuit of commit 279b71c, chaos oscillator and multivibrator extracted, bias from its schematic) gave chaos_pp_mv = 1 mV against at least 100. The differential state x drifts from -82 mV at 1.9 us to -94 mV at 3 us and stays within 1 mV of -94 mV from 4 to 5 us, so the oscillator rests on an equilibrium and never reaches the attractor. The multivibrator still runs, with 8 rail-to-rail slow edges from 3 to 5 us, but nothing jitters it.

None of the nine crossings run before held this point, and tt, ss_cold and ff_hot all start. The run saved x alone, so the state common mode and the load headroom at this point were not measured and the cause is not established. No fix has been made yet. The point is kept in signoff/sonchaos_crossings.toml with the start-up bench.

## Cause and fix

A transient of the chaos block alone on its schematic at that point gave the states' common mode at 1.70 to 1.80 V, 0.2 to 0.3 V below VDD, where the pfet loads leave saturation; their conductance is a loss of the integrators that moved the equilibria past their Hopf point. The common mode had been set by the loads against a level shifter, so it followed VDD. Revision 3 holds it at 0.65 VDD with a MOS loop (Chaos common mode and loss, revision 3). On the revised schematic the start-up bench at this point gave chaos_pp_mv = 464.0 and chaos_load_margin_mv = 285.1, and the divergence bench 376.3 mV and 5.363 per us on the first revised cut.
