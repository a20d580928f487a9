# Duty set by the buffer threshold

With the starve current at 7.5 uA the ring nodes are close to triangles with a slope of about 0.8 V/ns, not square waves. The duty at the sampler input then follows the threshold of the first buffer inverter at roughly 1% per 10 mV. A minimum-length buffer (2/0.15 over 1/0.15) gave 43%, and the same ratio at 0.5 um length gave 61%.

The first buffer inverter was set to 0.5 um length for a threshold sigma of about 5 mV and its pfet to nfet ratio was swept at tt. A ratio of 10 (5/0.5 over 0.5/0.5) gives 50.1%.

The same sensitivity makes the duty move with supply and temperature, so the corner and mismatch results must be checked against it.
