# Multivibrator stopped after start-up in mismatch seeds

The start-up bench over 20 mismatch seeds at ss_cold (startup_slow_mismatch) gave no full slow edge from 3 to 5 us in 9 of the 20 seeds, with the chaos and the multivibrator drawn and extracted. A run of the same seeds with the multivibrator's inner nodes saved gave 6 of 20. The nominal ss_cold run gives 6 edges. The first circuit already showed the fault at tt (6 of 20 seeds), so it predates the revision.

The saved nodes show two things. First, the replica loop settles late: vg starts near a third of the supply and slews down at about 0.2 V/us, so until about 2.4 us the loads are too weak for the sinks, and a, b and the replica drain rest near 0 V. Second, in a failing seed the core then latches. One side (b) rests at about 0.3 V, where its cascode sink has left saturation, while the drain of the on device (da) has collapsed to its source (a, about 0.53 V). The off device's gate-source voltage (da - b, about 0.23 V) stays below threshold, so the capacitor never swaps. The replica drain sits about 0.55 V below VDD at ss_cold, against a drop of about 0.45 V planned, so a load that carries the fully steered chaos current on top of I0 runs out of headroom.

This is not mended. The fix under consideration is a replica loop that starts near its working point (a start-up clamp on vg), with more compliance for the sinks or a smaller load drop at ss_cold, so the off device can always reach threshold. The row is on the pending list with its figure.
