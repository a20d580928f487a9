.subckt sonchaos_chaos VDD VSS ich ima ia ib

* constant-gm reference
xmr1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, sets the pair current density
xmr2 vp vn sb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmr3 vp vn sb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmr4 vp vn sb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmr5 vp vn sb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrb sb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=55 $ rb, gm of a unit device near 1/rb
xmp1 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror
xmp2 vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror

* start-up
* ich is sunk by the sense device once vn is up, and pulls vp down while the reference rests at zero current
xmsu1 ich vn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sense, triode at 10 ua once running
xmsu2 vp ich VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick

* tail master
xmp3 vt vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the reference current
xmt vt vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit

* state common-mode reference, 0.65 vdd
xrcm1 VDD vcm VSS sky130_fd_pr__res_high_po w=0.35 l=84 $ 7 of 20, keeps the pair tails and the loads saturated from 1.62 to 1.98 v
xrcm2 vcm VSS VSS sky130_fd_pr__res_high_po w=0.35 l=156 $ 13 of 20
xccm vcm VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ holds vcm against the sense pairs' kick

* y into x
xmxa xb y sxa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 um2 of gate, because smaller pairs let mismatch stop the chaos
xmxb x yb sxb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrx sxa sxb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtxa sxa vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtxb sxb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit

* z into y
xmya yb z sya VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 um2 of gate, because smaller pairs let mismatch stop the chaos
xmyb y zb syb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xry sya syb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtya sya vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtyb syb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit

* x, y and z out of z
xmzxa z x szxa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 um2 of gate, because smaller pairs let mismatch stop the chaos
xmzxb zb xb szxb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrzx szxa szxb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtzxa szxa vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtzxb szxb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmzya z y szya VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 um2 of gate, because smaller pairs let mismatch stop the chaos
xmzyb zb yb szyb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrzy szya szyb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtzya szya vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtzyb szyb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmzza z z szza VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 um2 of gate, because smaller pairs let mismatch stop the chaos
xmzzb zb zb szzb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrzz szza szzb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtzza szza vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtzzb szzb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit

* sign of x
xmg1 gxb x sg VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ small gate to load x least
xmg2 gx xb sg VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.35 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 $ 5% wide, moves the sign stage off the symmetric state
xmtg1 sg vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtg2 sg vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtg3 sg vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtg4 sg vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xrg1 VDD gxb VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ gain near 13 at ss, 1.62 v, -20 c, delay under 5% of the time unit
xrg2 VDD gx VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ as xrg1
xms1 zb gx ss VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so its gate loads gx least and it switches within a narrow swing
xms2 z gxb ss VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1
xmts ss vt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half tail unit, sets the sign step

* x
xmcx1 VDD x scxa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode sense, small gate
xmcx2 xd vcm scxa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
xmcx3 VDD xb scxb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode sense
xmcx4 xd vcm scxb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
xmtcx1 scxa vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtcx2 scxb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmdx xd xd VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one tail unit at balance
xmlx1 x xd VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one tail unit, long and wide for a current spread near 1%
xmlx2 xb xd VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one tail unit, long and wide for a current spread near 1%
xcx1 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcx2 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcx3 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcx4 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb1 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb2 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb3 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb4 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit

* y
xmcy1 VDD y scya VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode sense, small gate
xmcy2 yd vcm scya VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
xmcy3 VDD yb scyb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode sense
xmcy4 yd vcm scyb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
xmtcy1 scya vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtcy2 scyb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmdy yd yd VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one tail unit at balance
xmly1 y yd VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one tail unit, long and wide for a current spread near 1%
xmly2 yb yd VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one tail unit, long and wide for a current spread near 1%
xcy1 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcy2 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcy3 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcy4 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb1 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb2 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb3 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb4 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit

* z
xmcz1 VDD z scza VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode sense, small gate
xmcz2 zd vcm scza VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
xmcz3 VDD zb sczb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode sense
xmcz4 zd vcm sczb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
xmtcz1 scza vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtcz2 sczb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmdz zd zd VDD VDD sky130_fd_pr__pfet_01v8 w=3.08 l=2 ad=0.8932 as=0.8932 pd=6.74 ps=6.74 $ one tail unit at balance
xmlz1 z zd VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three and a quarter tail units, wide for a current spread near 1%
xmlz2 zb zd VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three and a quarter tail units, wide for a current spread near 1%
xcz1 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz2 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz3 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz4 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz5 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz6 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz7 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz8 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz9 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb1 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb2 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb3 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb4 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb5 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb6 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb7 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb8 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb9 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit

* output pair
xma1 ia x ima VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w/l 2 so the x swing steers it only in part, small gate to load x least
xma2 ib xb ima VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xma1

.ends
