# Ring ran at 1.2 GHz

The first ring used 20 uA starve devices (twice iring) and minimum-length inverters. It oscillated at 1.18 GHz and drew 133 uA, against about 200 MHz and 70 uA.

The node capacitance was far below the 10 fF assumed when the starve current was chosen, and the charge held on the starve drains adds a fast step at every edge, so the stage delay was about 85 ps.

The starve current was lowered to 7.5 uA per stage (3/4 of iring) and the inverter length raised to 0.3 um, which gives 185 MHz and 45 uA at tt.
