.subckt sonchaos_chaos VDD VSS ich ima ia ib

* tail bias
xmb ich ich VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 ua diode, 1 ua per um for every tail

* x, negative conductance
* mn1 is 5% wider so the supply ramp leaves the symmetric state
xmn1 x xb sn1 VSS sky130_fd_pr__nfet_01v8 w=10.5 l=1 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ start-up width step
xmn2 xb x sn2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2/gm is 11 k, a third of the degeneration loop
xrn sn1 sn2 VSS sky130_fd_pr__res_high_po w=1.41 l=87.5 $ 20.5 k, slope 1.26 of the coupling conductance
xmtn1 sn1 ich VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 ua, breakpoint near 0.3 v differential
xmtn2 sn2 ich VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 ua
xmpx1 x xg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load
xmpx2 xb xg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load
xrsx1 x xc VSS sky130_fd_pr__res_high_po w=0.35 l=1291.3 $ 1.2 m, common-mode sense
xrsx2 xb xc VSS sky130_fd_pr__res_high_po w=0.35 l=1291.3 $ 1.2 m, common-mode sense
xcxa x VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ cy over cx near 13 with the gate loads
xcxb xb VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ cy over cx near 13 with the gate loads

* x common mode
* the pfet gates sit a vgs below the sensed common mode, which holds the states near 1.4 v
xmfx VDD xc xg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
xmtfx xg ich VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 ua, keeps the follower pole above the loop

* coupling
xrc1 x y VSS sky130_fd_pr__res_high_po w=1.41 l=85.6 $ 20 k, time scale with cy
xrc2 xb yb VSS sky130_fd_pr__res_high_po w=1.41 l=85.6 $ 20 k, time scale with cy

* y
xmpy1 y yg VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load, carries the z gyrator tail
xmpy2 yb yg VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load, carries the z gyrator tail
xrsy1 y yc VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.93 m, common-mode sense
xrsy2 yb yc VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.93 m, common-mode sense
xcya y VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pf with xcyb, 74 ns time scale
xcyb y VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ half of cy
xcyba yb VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pf with xcybb
xcybb yb VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ half of cy
xmfy VDD yc yg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
xmtfy yg ich VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 ua

* z into y
xmg2a yb z sg2a VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2/gm 10 k
xmg2b y zb sg2b VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2/gm 10 k
xrg2 sg2a sg2b VSS sky130_fd_pr__res_high_po w=1.41 l=56.6 $ 13.4 k, gm 85 us, linear over the z swing
xmtg2a sg2a ich VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 ua, z swings widest
xmtg2b sg2b ich VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 ua

* y into z
xmg1a z y sg1a VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/gm 18 k
xmg1b zb yb sg1b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/gm 18 k
xrg1 sg1a sg1b VSS sky130_fd_pr__res_high_po w=1.41 l=31.3 $ 7.5 k, gm 79 us, y swings least
xmtg1a sg1a ich VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 ua
xmtg1b sg1b ich VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 ua

* z
xmpz1 z zg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load, carries the y gyrator tail
xmpz2 zb zg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load, carries the y gyrator tail
xrsz1 z zc VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.93 m, common-mode sense
xrsz2 zb zc VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.93 m, common-mode sense
xcza z VSS sky130_fd_pr__cap_mim_m3_1 w=15.25 l=15.25 $ 0.47 pf, beta near 18
xczb zb VSS sky130_fd_pr__cap_mim_m3_1 w=15.25 l=15.25 $ 0.47 pf
xmfz VDD zc zg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
xmtfz zg ich VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 ua

* output pair
xma1 ia x ima VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steered fully within 0.15 v of x
xma2 ib xb ima VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steered fully within 0.15 v of x

.include wires/sonchaos_chaos.spice
.ends
