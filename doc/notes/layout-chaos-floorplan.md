# Chaos oscillator floorplan

The chaos oscillator is drawn by layout/chaos.tcl, which places every device at a planned position and wires every net by its own short paths; layout/draw.tcl now draws only the multivibrator. The block is 82.9 by 200.8 um (16,632 um2).

## Halves and bands

The left half holds x, yb and z and the right half xb, y and zb, mirrored about a vertical axis. With this split the pairs of y into x, z into y and x into z find their drain and their gate in the same half, and only y into z must cross the axis. Its pairs sit by their gates (mzya on the right by y, mzyb on the left by yb), so the crossing is on z and zb, which have 2.25 times the capacitance of y to carry it. The two crossings run 2.5 um apart on metal4 with legs of equal length.

From the top the rows are the x band (x common mode with the output pair, y into x), the y band (y common mode, z into y), the z band (y into z, x into z, the sign stage's input pair, loads and switch pair, z into z, z common mode), the sign tails, the bias row (mirror pfets, tail master, vcm divider and its capacitor) and the beta multiplier with its start-up. Each transconductor is one row across the axis: the 16-piece degeneration chain on the axis, then tail, then pair, drains outward. The z loads (w=10 l=2) are drawn in two fingers so that they stay inside the z common-mode row. Each half's MIM columns stand on the outside, one column a state beside the rows it serves, state on the top plate (metal4) and VSS on the metal3 bottom plate, which joins the VSS trunk on the block's edge.

State nets run on metal4 from a via stack at each pin straight to their plates. The links that leave a band (x down to x into z and the sign stage's input pair, yb up to y into x, z up to z into y) are metal3 spines in a channel between the pairs and the plates, under the other states' metal4 links. Switching nets stay inside the devices' side of the rows: gx and gxb on metal2 between the input pair, its loads and the switch pair, sg and ss on metal2 below the rows, ia and ib straight up to the top edge. vt and vcm are metal3 trunks 2.4 um either side of the axis.

## MIM plate capacitance

Magic extracts the metal4 over a MIM unit's top plate contact as wiring to its metal3 bottom plate: 3.65 fF on a 6 um unit at the generator's full contact coverage (ccov 100), 4.8% of the unit's 76.6 fF, on top of the device itself. It scales with the contact area (13.4 fF on a 12 um unit). The columns are drawn with ccov 10, a contact stripe down the middle of each unit, which leaves 6.2 fF on a column of four units (2.0%) and about 14 fF on the nine-unit columns of z. Every connection reaches a plate at that stripe.

## Stray capacitance (chaos_alone, ac at 5 MHz)

From `signoff run signoff/sonchaos_chaos.toml` on the layout with the w=4 l=1 pairs and the w=4.2 l=2.6 and w=10 l=2 loads; DRC and the match (114 devices) pass, and chaos_swing is 358.3, 281.2 and 469.5 mV at tt, ss_cold and ff_hot.

| corner | x, xb | y, yb | z, zb | spread | a error |
|---|---|---|---|---|---|
| tt | 20.52, 20.42% | 15.90, 15.93% | 11.74, 11.69% | 8.84 points | 7.84% |
| ss_cold | 18.12, 17.62% | 14.20, 14.22% | 10.64, 10.62% | 7.50 points | 6.54% |
| ff_hot | 23.61, 23.55% | 18.07, 18.09% | 13.14, 13.09% | 10.53 points | 9.25% |

At tt x carries 61.9 fF beyond its 302.6 fF of units: 24.8 fF of extracted wiring and about 37 fF in its devices, most of it the gates of the larger pairs and loads; y carries 19.5 fF of wiring and about 29 fF in devices, z 37.8 and about 42. With the smaller devices x had 50.2 fF (16.6%), 23.3 of it wiring. About 10 fF of x's device load is the Miller capacitance of the sign stage's input pair at the balanced operating point, so x cannot meet 10% by wiring alone.

The x spine, about 85 um of metal3 from the x plates past the y band to x into z and the sign stage, is the largest share of x's wiring.
