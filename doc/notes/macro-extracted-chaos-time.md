# Macro run too slow with the drawn chaos oscillator

With the chaos oscillator's extracted netlist in the macro configurations, the macro bench at tt had not finished after 45 minutes, in a run of `make sim` on a clean clone while the whole sign-off ran beside it, and the three corners of the whole run had passed 36 minutes. With the chaos oscillator's schematic and the multivibrator extracted, the whole run of the same configuration had finished its three macro runs within their 25 minutes. The extracted block holds about 2.3 pF of wiring in many small capacitors across its resistor chains and channel tracks, which ngspice must resolve at every step of a 15 us run whose step is set by the ring.

The macro configurations (signoff/sonchaos.toml and signoff/sonchaos_crossings.toml) now simulate the chaos oscillator from its schematic, without wire loads, because its estimated wire-load file could not stay in a schematic that the layout match reads. The drawn block is judged by its own configuration (signoff/sonchaos_chaos.toml: DRC, LVS and its block bench on the extracted netlist). Putting the extracted chaos back into the macro, jitter and divergence benches needs a faster macro run, for example a chaos layout with less wiring or a reduced extraction for the macro alone, and stays on the pending list.
