# Sign stage too soft and too slow

The sign stage of the second circuit switched over 13.0 to 15.1% of its step (sign bench on the schematic), against 10%, and the model's fit read its delay as 9.2 ns at tt, a third of the drawn time unit. Its gain stage was a w=4 l=1 pair on 8 rb loads of w=1.41 poly, so each output node carried about 50 fF of resistor body and the 22 fF gate of the steered pair.

The revised stage keeps the plan (gain stage, then a fully steered pair of half a tail unit into z) with smaller nodes. The gain pair is w=2.8 l=0.35 on a four-unit tail, its loads are res_high_po of w=0.35 and l=100 (a sixteenth of the body area per ohm of the w=1.41 pieces), and the steered pair is w=2 l=0.15. The sign bench now also ramps x through the step at 10 mV/ns and prints the delay from x through the step's middle to the sign current through its middle, and the time unit of x from its MIM units over the unit pair's transconductance.

| sign stage (schematic, sign bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first cut: w=4 l=0.5 gain pair, loads l=82, steered pair w=1 l=0.5, transition (%) | 10.46 | | 9.81 |
| gain pair w=2.8 l=0.35, steered pair w=1 l=0.15, loads l=82, transition (%) | 9.90 | | |
| the same, loads l=100, transition (%) | 8.90 | 10.13 | 9.86 |
| the same, loads l=112, transition (%) | 10.14 | 11.46 | 28.96 |
| loads l=100, steered pair w=2 l=0.15, kept: transition (%) | 8.16 | 8.72 | 9.09 |
| kept: delay (ns) | 0.570 | 0.747 | 0.416 |
| kept: delay against the time unit (%) | 4.17 | 4.13 | |

The longer loads of l=112 made the step's edges softer instead of sharper, most at ff_hot, so the gain stage had left its linear range there at balance; its cause was not traced further. The steered pair's own transition, about 150 mV of its input in weak inversion, sets the floor: the gain stage must bring it under 10% of two units of x, about 15 mV at ss_cold, where the unit is smallest (77.6 mV).
