.subckt sonchaos_mvib VDD VSS a b irep ivref imv vamp vg slow

* cross-coupled pair
* m1 is 5% wider than m2 so the supply ramp leaves the symmetric state
xm1a da db a VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ half of m1, gm rload about 8 at 4 i0
xm2a db da b VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of m2
xm2b db da b VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of m2
xm1b da db a VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ half of m1

* timing capacitor, plates alternated
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ 8 x 0.43 pf sets 2 mhz at code 7 with the chaos running
xc2 b a sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ eighth of c
xc3 a b sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ eighth of c
xc4 b a sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ eighth of c
xc5 a b sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ eighth of c
xc6 b a sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ eighth of c
xc7 a b sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ eighth of c
xc8 b a sky130_fd_pr__cap_mim_m3_1 w=14.65 l=14.65 $ eighth of c

* triode loads
xmla1 da vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, four per load, large enough to match the replica in saturation
xmla2 da vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xmla3 da vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xmla4 da vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xmlb1 db vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xmlb2 db vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xmlb3 db vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xmlb4 db vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit

* load resistors
* at ss_cold the pfet units run saturated at 4 i0, so a resistor beside each load keeps current in reserve and the on drain cannot collapse onto its source
xrla da VDD VSS sky130_fd_pr__res_high_po w=0.35 l=88 $ 80 kohm, a third of 4 i0 at the drop
xrlb db VDD VSS sky130_fd_pr__res_high_po w=0.35 l=88 $ as xrla

* replica and reference
xmrep irep vg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one load unit at i0
xrr1 irep rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=88 $ four load resistors in series scale with the unit
xrr2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=88 $ replica resistor
xrr3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=88 $ replica resistor
xrr4 rr3 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=88 $ replica resistor
xrref1 VDD rmid VSS sky130_fd_pr__res_high_po w=0.69 l=73.5 $ half of 70 kohm, 0.35 v at 5 ua
xrref2 rmid ivref VSS sky130_fd_pr__res_high_po w=0.69 l=73.5 $ half of rref

* bias mirror
xmb0 imv imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1 ua each
xmb1 imv imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xmb2 imv imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xmb3 imv imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xmb4 imv imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* replica amplifier
xmat atail imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xma1 pref ivref sref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one eighth of xma2
xma2 prep irep srep VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x xma1 adds a ptat offset, short to keep the replica pole high
xrs1 sref atail VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ 200 kohm cuts the loop gain 4x without costing slew
xrs2 atail srep VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ matches xrs1
xma3 pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for headroom
xma4 nmir pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1
xma5 prep prep VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for headroom
xma6 vamp prep VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1
xma7 nmir nmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gates keep the mirror pole high
xma8 vamp nmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1
* the compensation is split one third to VDD, so the supply ramp leaves vg near its working point
* the replica drain is a slow second pole (the replica runs near saturation), so a series resistor puts a zero on it
xrz vamp vcc VSS sky130_fd_pr__res_high_po w=0.69 l=31 $ 15 kohm, zero near 3.5 mhz with cc
xcc1 vcc VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 3 pf dominant pole, 0.33 v/us slew
xcc2 vcc VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ third of cc
xcc3 vcc VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ third of cc

* comparator
xmct ctail imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xmct2 ctail imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xmct3 ctail imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xmct4 ctail imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xmc1 cmir da ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small w/l, high vgs pulls c1 low
xmc2 c1 db ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair half
xmc3 cmir cmir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmc4 c1 cmir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmc5 comp c1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the sink at vsg 0.9 v
xmc6 comp imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua sink
xmc7 comp imv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua sink

* output
* comp falls on the 2 ua sink alone, so a schmitt trigger snaps it and two inverters drive slow
xmo1 nx comp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
xmo2 sh comp nx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
xmo3 VDD sh nx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, sets the hysteresis
xmo4 px comp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked
xmo5 sh comp px VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked
xmo6 VSS sh px VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ feedback
xmo7 sb sh VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer
xmo8 sb sh VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer
xmo9 slow sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives clk pin and 15 ff
xmo10 slow sb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times n for equal edges

.ends sonchaos_mvib
