# Chaos common mode and loss, revision 3

At fs, 1.98 V, 85 C the chaos of the second circuit rested on an equilibrium (Chaos at rest at fs, 1.98 V, 85 C). Its state common mode was set by the pfet loads against a level shifter from the sense resistors' midpoint, so it sat at VDD plus an nfet Vgs less a pfet Vsg. A transient of the chaos block alone on its schematic gave the states' common mode at 1.70 to 1.80 V there, 1.41 V at tt and 1.16 V at ss, 1.62 V, -20 C. At 1.98 V and 85 C the loads had left saturation, their conductance became a loss of the integrators, and that loss moved the equilibria past their Hopf point. The 2.4 Mohm sense resistors were a second, frequency-dependent loss, and in the drawn block their 100 fF of poly each spread along the states.

## Common-mode loop

Each state now has a common-mode loop of MOS devices only. Two unit-tail nfet pairs compare x and xb each with vcm, the reference sides of both pairs feed one pfet diode, and the diode's gate drives both state loads. At balance the diode carries one tail unit, so the loads of x and y are one diode wide and the loads of z three and a quarter, the current of their sinks. A rising common mode takes current from the diode and turns the loads down. Because each pair's current is an odd function of its input, the two pairs' sum stays balanced at vcm whatever the differential swing, and only the loop gain falls at large swings. The gates on the states are w=1 l=0.5, about 3 fF each.

vcm is 0.65 VDD from a res_high_po divider (7 and 13 of 20 units). The common mode cannot be at mid-supply itself. At ss, 1.62 V, -20 C the unit pair's Vgs is about 0.77 V and its tail needs about 0.2 V, so with a swing of 0.1 V a side the common mode must stay above about 0.95 V, while the loads need it below about 1.17 V. 0.65 VDD gives 1.05 V there and 1.29 V at 1.98 V.

| point (schematic, chaos block alone) | state common mode (V) | x differential (V) |
|---|---|---|
| tt | 1.12 to 1.15 | -0.195 to 0.199 |
| ss, 1.62 V, -20 C | 1.00 to 1.05 | -0.154 to 0.139 |
| fs, 1.98 V, 85 C | 1.24 to 1.27 | -0.247 to 0.227 |

The start-up bench prints chaos_load_margin_mv, the lowest drop across a state load beyond its saturation voltage from 3 to 5 us, read from copies of the loads on the block's gate lines. On the revised schematic (multivibrator extracted) it gave 276.9 mV at ff_hot, 296.6 mV at fs, 1.98 V, 85 C and 303.6 mV at ss_cold, with chaos_pp_mv of 480.8, 450.5 and 328.7.

## Loss and a

With MOS sensing the x and y integrators carry no designed loss, only the conductance of their loads and drains. An RK4 study of the jerk equation with tanh-saturated pairs (saturation at 4 units of x, a tanh sign of width 0.12 units, the same loss on x and y) gave these largest Lyapunov exponents per time unit, from 1,500 time units after 300:

| loss of x and y | a = 0.33 | 0.36 | 0.39 | 0.42 | 0.45 | 0.48 | 0.52 |
|---|---|---|---|---|---|---|---|
| 0 | 0 (escapes) | 0 (escapes) | 0.129 | 0.134 | 0.133 | 0.117 | 0.117 |
| 1.5% | 0.005 | 0.121 | 0.124 | 0.115 | 0.044 | 0.112 | 0.097 |
| 3% | 0.004 | 0.112 | 0.102 | 0.112 | 0.095 | 0.082 | 0.072 |
| 5% | 0 | 0.088 | 0.096 | 0.088 | 0.066 | 0.071 | 0.056 |

With little loss and a small a the orbit escapes to a large cycle held by the pairs' saturation, which is why the second circuit needed its loss of several percent at a = 0.31. Without loss the escape reached up to a = 0.33 with saturation at 3 units or a sign of width 0.25, and up to 0.39 with saturation at 6 units. From a = 0.39 to 0.52 the equation is chaotic at every loss from none to 5%, with one weak point (0.044) at a = 0.45 and 1.5%. So z has 9 units against 4 on x and y, a = 4/9 = 0.444 by unit count, and the residual loss of the loads and drains is left to vary. Moving a by 15% either way (0.378 to 0.511) reaches just below the escape of the weakest saturation studied. This study is a model of the equation, not of the circuit; the circuit's band is measured by `make chaos-band`.

## Loop stability

The common-mode loops were checked once on the schematic with a study deck that is not in the project: a copy of the block with the load gates of x and z on a net of their own, joined to the diode through a 1 GH choke and driven through 1 F, the chaos block alone on bench currents. The stability bench cannot break these loops, because the break lies inside the drawn block.

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| x: unity gain (MHz), phase margin (deg) | 17.1, 87.0 | 11.8, 88.1 | 23.4, 86.3 |
| z: unity gain (MHz), phase margin (deg) | 21.3, 86.7 | 14.1, 88.2 | 29.0, 86.0 |
| z: loop gain at 1 kHz | 99.2 | 75.1 | 91.8 |
