.subckt sonchaos_bias VDD VSS iref trim0 trim1 trim2 trim3 i0a i0b ima irep ivref imv ich iring

* reference diode
xmnrc iref ncas rs VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ cascode at the density of the leg cascodes
xmnrs rs VDD rd VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ always-on copy of the leg switches
xmnr rd iref VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=6 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ 25 units of 0.4 uA, 12 um2 each

* trim legs
xmn0c sum ncas s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xmn0s s0 trim0 d0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch unit, drop under 1 mV
xmn0 d0 iref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of 2 iu
xmn1c sum ncas s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two cascode units
xmn1s s1 trim1 d1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two switch units
xmn1 d1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units
xmn2c sum ncas s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four cascode units
xmn2s s2 trim2 d2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four switch units
xmn2 d2 iref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units
xmn3c sum ncas s3 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight cascode units
xmn3s s3 trim3 d3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight switch units
xmn3 d3 iref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight units
xmnfc sum ncas sf VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ eighteen cascode units
xmnfs sf VDD df VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ always on, matches the switched legs
xmnf df iref VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=6 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ fixed eighteen units

* trimmed sum
xmptc sum pcas pt VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ cascode, 4 units
xmpt pt sum VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=4 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ takes 2 i0 in 2.5 uA units
xmpoc ntd pcas po VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ cascode, 2 units
xmpo po sum VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ half of the sum, i0

* trimmed sinks
xmntc ntd ncas nt VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for 0.45 V compliance
xmnt nt ntd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA per square like the reference units
xmnac i0a ncas na VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the diode cascode
xmna na ntd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1x
xmnbc i0b ncas nb VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the diode cascode
xmnb nb ntd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1x
xmnrpc irep ncas nrp VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the diode cascode
xmnrp nrp ntd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1x
xmnma ima ntd VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 2x, no cascode to keep 0.3 V compliance

* untrimmed sink
xmnvc ivref ncas nv VSS sky130_fd_pr__nfet_01v8 w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ cascode at unit density
xmnv nv iref VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=13 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ reference fingers at 13 um length give 5 uA

* untrimmed sources
xmnuc pu ncas nu VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ as the reference cascode
xmnu nu iref VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=6 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ copy of the reference, 10 uA
xmpuc pu pcas pus VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ cascode, 4 units
xmpu pus pu VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=4 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ 2.5 uA units of 24/4, wide for 1.62 V headroom
xmpmc imv pcas pm VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ cascode, 2 units
xmpm pm pu VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ 5 uA
xmpcc ich pcas pc VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ cascode, 4 units
xmpc pc pu VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=4 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ 10 uA
xmprc iring pcas pr VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ cascode, 4 units
xmpr pr pu VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=4 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ 10 uA

* cascode bias
xmnpb pcas iref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 1.6 uA, plain so the cascode bias cannot rest at zero
xmpcb pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, sets 0.27 V across the pfet units
xmpnb ncas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the 1.6 uA
xmncb ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, sets 0.25 V across the nfet units

.include wires/sonchaos_bias.spice
.ends
