.subckt sonchaos_chaos VDD VSS ich ima ia ib

* bias
xmb ich ich VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 10 ua diode, 1 ua per um

* x, degenerated cross-coupled pair
* mn1 is 5% wider so the supply ramp leaves the symmetric state
xmn1 x xb sn1 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ start-up width step
xmn2 xb x sn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/gm near rn keeps the knee smooth
xrn sn1 sn2 VSS sky130_fd_pr__res_high_po w=1.41 l=74.1 $ 17.3 k, slope 1.18 of the coupling
xmtn1 sn1 ich VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ breakpoint 0.2 v
xmtn2 sn2 ich VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ breakpoint 0.2 v
xmpx1 x xg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ load
xmpx2 xb xg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ load
xmfx VDD xc xg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift lifts the common mode by a vgs
xmtfx xg ich VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower bias, keeps its pole above the loop
xrsx1 x xc VSS sky130_fd_pr__res_high_po w=0.35 l=1291.3 $ common-mode sense and x loss
xrsx2 xb xc VSS sky130_fd_pr__res_high_po w=0.35 l=1291.3 $ common-mode sense and x loss
xcxa x VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ c2 over alpha less parasitics
xcxba xb VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ c2 over alpha less parasitics

* coupling
xrc1 x y VSS sky130_fd_pr__res_high_po w=1.41 l=85.6 $ sets the time scale with c2
xrc2 xb yb VSS sky130_fd_pr__res_high_po w=1.41 l=85.6 $ sets the time scale with c2

* y
xmpy1 y yg VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6 $ load
xmpy2 yb yg VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6 $ load
xmfy VDD yc yg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
xmtfy yg ich VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower bias
xrsy1 y yc VSS sky130_fd_pr__res_high_po w=0.35 l=429.8 $ common-mode sense and y loss
xrsy2 yb yc VSS sky130_fd_pr__res_high_po w=0.35 l=429.8 $ common-mode sense and y loss
xcya y VSS sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0 $ 1.3 mhz chaos peak
xcyb y VSS sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0 $ part of xcy
xcyba yb VSS sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0 $ 1.3 mhz chaos peak
xcybb yb VSS sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0 $ part of xcyb

* gyrator, z into y
xmg2a yb z sg2a VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ degeneration dominates
xmg2b y zb sg2b VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ degeneration dominates
xrg2 sg2a sg2b VSS sky130_fd_pr__res_high_po w=1.41 l=56.6 $ gain twice the coupling
xmtg2a sg2a ich VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6 $ linear over 0.3 v of z
xmtg2b sg2b ich VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6 $ linear over 0.3 v of z

* gyrator, y into z
xmg1a z y sg1a VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degeneration dominates
xmg1b zb yb sg1b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degeneration dominates
xrg1 sg1a sg1b VSS sky130_fd_pr__res_high_po w=1.41 l=31.3 $ gain twice the coupling
xmtg1a sg1a ich VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ linear over 0.16 v of y
xmtg1b sg1b ich VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ linear over 0.16 v of y

* z
xmpz1 z zg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ load
xmpz2 zb zg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ load
xmfz VDD zc zg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
xmtfz zg ich VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower bias
xrsz1 z zc VSS sky130_fd_pr__res_high_po w=0.35 l=386.7 $ common-mode sense and z loss
xrsz2 zb zc VSS sky130_fd_pr__res_high_po w=0.35 l=386.7 $ common-mode sense and z loss
xcza z VSS sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6 $ c2 k2 over beta
xczba zb VSS sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6 $ c2 k2 over beta

* output pair
xma1 ia x ima VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steered fully within 0.15 v
xma2 ib xb ima VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steered fully within 0.15 v

.include wires/sonchaos_chaos.spice
.ends
