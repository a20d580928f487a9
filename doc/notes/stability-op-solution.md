# Replica loop bench on a wrong operating point

With the revised chaos oscillator the stability bench at ff, 1.98 V, -20 C (crossings configuration, whole run at 8357dd3) stopped with "measure ugf out of interval": the replica loop's gain was 0.006 at 1 Hz, so the ac run had linearised the core at an operating point where the replica amplifier sits at its rail. The core has more than one dc solution (the chaos oscillator's common-mode loops and the multivibrator's latch), and the ac run's own operating point landed on another one there.

The replica loop deck now runs an op of its own before the ac run, which starts the ac run from that solution. `signoff sim` of the stability bench then gave 84.506 deg at that point and 93.781, 95.421, 91.939 and 88.338 deg at tt, ss_cold, ff_hot and sf, the same phase margins as the whole run at 8357dd3 gave at tt, ss_cold and ff_hot.
