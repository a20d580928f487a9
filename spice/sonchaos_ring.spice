.subckt sonchaos_ring VDD VSS iring fast

* starve bias
xmnd iring iring VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, 16 um2
xmnp pb iring VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the pfet diode
xmpd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide to keep the pfet gate drive low at 1.62 V

* starved inverters
xmps1 p1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 7.5 uA, 24 um2 for duty matching
xmpi1 r1 r5 p1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.3 um length sets the stage capacitance
xmni1 r1 r5 n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 um length sets the stage capacitance
xmns1 n1 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7.5 uA, 12 um2 for duty matching
xmps2 p2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
xmpi2 r2 r1 p2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as stage 1
xmni2 r2 r1 n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xmns2 n2 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as stage 1
xmps3 p3 pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
xmpi3 r3 r2 p3 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as stage 1
xmni3 r3 r2 n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xmns3 n3 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as stage 1
xmps4 p4 pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
xmpi4 r4 r3 p4 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as stage 1
xmni4 r4 r3 n4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xmns4 n4 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as stage 1
xmps5 p5 pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
xmpi5 r5 r4 p5 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as stage 1
xmni5 r5 r4 n5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xmns5 n5 iring VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as stage 1

* buffer
xmpb1 bf r5 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio of 10 sets 50% duty at tt
xmnb1 bf r5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um length for about 5 mV threshold sigma
xmpb2 fast bf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sampler d pin
xmnb2 fast bf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sampler d pin

.include wires/sonchaos_ring.spice
.ends
