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

* y into x
xmxa xb y sxa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmxb x yb sxb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrx sxa sxb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtxa sxa vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtxb sxb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit

* z into y
xmya yb z sya VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmyb y zb syb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xry sya syb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtya sya vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtyb syb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit

* x, y and z out of z
xmzxa z x szxa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmzxb zb xb szxb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrzx szxa szxb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtzxa szxa vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtzxb szxb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmzya z y szya VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmzyb zb yb szyb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrzy szya szyb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtzya szya vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtzyb szyb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmzza z z szza VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmzzb zb zb szzb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrzz szza szzb VSS sky130_fd_pr__res_high_po w=1.41 l=220 $ 4 rb
xmtzza szza vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtzzb szzb vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit

* sign of x
xmg1 gxb x sg VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmg2 gx xb sg VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 5% wide, moves the sign stage off the symmetric state
xmtg1 sg vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xmtg2 sg vt VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
xrg1 VDD gxb VSS sky130_fd_pr__res_high_po w=1.41 l=440 $ 8 rb, gain near 8
xrg2 VDD gx VSS sky130_fd_pr__res_high_po w=1.41 l=440 $ 8 rb
xms1 zb gx ss VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xms2 z gxb ss VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmts ss vt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half tail unit, sets the sign step

* x
xmkx1 x vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed share of the load
xmkx2 xb vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed share of the load
xmlx1 x xg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load
xmlx2 xb xg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load
xrsx1 x xc VSS sky130_fd_pr__res_high_po w=0.35 l=2600 $ common-mode sense and designed loss
xrsx2 xb xc VSS sky130_fd_pr__res_high_po w=0.35 l=2600 $ common-mode sense and designed loss
xcfx1 x xc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the sense pole out of the common-mode loop
xcfx2 xb xc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the sense pole out of the common-mode loop
xcx1 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcx2 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcx3 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcx4 x VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb1 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb2 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb3 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcxb4 xb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xmfx VDD xc xg VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift
xmtfx xg vt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half tail unit

* y
xmky1 y vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed share of the load
xmky2 yb vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fixed share of the load
xmly1 y yg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load
xmly2 yb yg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load
xrsy1 y yc VSS sky130_fd_pr__res_high_po w=0.35 l=2600 $ common-mode sense and designed loss
xrsy2 yb yc VSS sky130_fd_pr__res_high_po w=0.35 l=2600 $ common-mode sense and designed loss
xcfy1 y yc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the sense pole out of the common-mode loop
xcfy2 yb yc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the sense pole out of the common-mode loop
xcy1 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcy2 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcy3 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcy4 y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb1 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb2 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb3 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcyb4 yb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xmfy VDD yc yg VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift
xmtfy yg vt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half tail unit

* z
xmkz1 z vp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ fixed share of the load
xmkz2 zb vp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ fixed share of the load
xmlz1 z zg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load
xmlz2 zb zg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load
xrsz1 z zc VSS sky130_fd_pr__res_high_po w=0.35 l=2600 $ common-mode sense and designed loss
xrsz2 zb zc VSS sky130_fd_pr__res_high_po w=0.35 l=2600 $ common-mode sense and designed loss
xcfz1 z zc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the sense pole out of the common-mode loop
xcfz2 zb zc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps the sense pole out of the common-mode loop
xcz1 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz2 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz3 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz4 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz5 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz6 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz7 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz8 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz9 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz10 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz11 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz12 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xcz13 z VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb1 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb2 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb3 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb4 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb5 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb6 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb7 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb8 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb9 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb10 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb11 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb12 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xczb13 zb VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ unit
xmfz VDD zc zg VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift
xmtfz zg vt VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half tail unit

* output pair
xma1 ia x ima VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w/l 2 so the x swing steers it only in part, small gate to load x least
xma2 ib xb ima VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xma1

.ends
