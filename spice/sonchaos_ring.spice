.subckt sonchaos_ring VDD VSS iring fast

* starve bias
xmnd iring iring VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode
xmnp pb iring VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the pfet diode
xmpd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=13.16 $ 1 um length like the pfet sources
xcdn iring VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the bias against gate kicks
xcdp pb VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the bias against gate kicks

* The starve currents are steered between the stage node and a rail by the
* complementary inputs, so the sources stay saturated and their drains carry
* no charge into the node at an edge. Each node ramps at about 1 V/ns and is
* read by a plain inverter near VDD/2, which keeps the threshold voltages out
* of the period.

* cell 1
xmps1 p1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 7.5 uA
xmpa1 s1 h3 p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering
xmpb1 VSS g3 p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering
xmna1 s1 h3 n1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ steering
xmnb1 VDD g3 n1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ steering
xmns1 n1 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7.5 uA
xmpg1 g1 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ threshold near VDD/2
xmng1 g1 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ threshold near VDD/2
xmph1 h1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ complement
xmnh1 h1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ complement

* cell 2
xmps2 p2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as cell 1
xmpa2 s2 g1 p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 1
xmpb2 VSS h1 p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 1
xmna2 s2 g1 n2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as cell 1
xmnb2 VDD h1 n2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as cell 1
xmns2 n2 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as cell 1
xmpg2 g2 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as cell 1
xmng2 g2 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as cell 1
xmph2 h2 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as cell 1
xmnh2 h2 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as cell 1

* cell 3, its outputs cross back into cell 1 for the odd inversion
xmps3 p3 pb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as cell 1
xmpa3 s3 g2 p3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 1
xmpb3 VSS h2 p3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as cell 1
xmna3 s3 g2 n3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as cell 1
xmnb3 VDD h2 n3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as cell 1
xmns3 n3 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as cell 1
xmpg3 g3 s3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as cell 1
xmng3 g3 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as cell 1
xmph3 h3 g3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as cell 1
xmnh3 h3 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as cell 1

* output stage
* The rise of r is set by a fixed 10 uA and its fall by the trim current, so
* vctl moves the duty at fast by shifting one edge.
xmpo po pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=13.16 $ 10 uA
xmpoa r h3 po VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering
xmpob VSS g3 po VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering
xmnoa r h3 no VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ steering
xmnob VDD g3 no VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ steering
xmnc no vctl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a low loop gain and a faster slew, wide for headroom at 1.62 V
xmpr1 o1 r VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ threshold near VDD/2
xmnr1 o1 r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ threshold near VDD/2
xmpr2 drv o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for equal edges
xmnr2 drv o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 2:1 for equal edges
xmpf fast drv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sampler d pin
xmnf fast drv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sampler d pin

* duty average
xrf1 fast f1 VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 k
xcf1 f1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 ns
xrf2 f1 avg VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 k
xcf2 avg VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 5 ns with the pair gates

* VDD/2 reference
xrd1 VDD ref VSS sky130_fd_pr__res_high_po w=0.69 l=590 $ 280 k, 400 um2 for 0.6 mV sigma
xrd2 ref VSS VSS sky130_fd_pr__res_high_po w=0.69 l=590 $ 280 k, 400 um2 for 0.6 mV sigma

* duty amplifier
xmpa tb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA
xmnb tb tb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for tail headroom at 1.62 V
xmnl tail tb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for tail headroom at 1.62 V
xmn1 md ref tail VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 um2 for 1 mV sigma
xmn2 vctl avg tail VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 um2 for 1 mV sigma
xmp1 md md VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for a mirror pole near 30 MHz
xmp2 vctl md VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for a mirror pole near 30 MHz
* the series resistor puts a zero near 5 mhz, ahead of the averaging filter's first pole
* near 8 mhz, which set the margin where the plant gain is highest
xcc vz VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 $ dominant pole, unity gain near 2 MHz
xrz vctl vz VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 k, zero near 5 MHz

.include wires/sonchaos_ring.spice
.ends
