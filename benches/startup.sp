sonchaos core start-up from the supply ramp
.include core.cir

* supply ramp through 1 ohm
vramp ramp 0 pwl(0 0 1u {vdd})
rsupply ramp vdd 1

* reference and trim code 7
iref vdd iref 10u
rrefpar vdd iref 10meg
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 0 trim3 1k

xcore vdd iref trim0 trim1 trim2 trim3 vg vg slow iring sonchaos_core

* copies of the chaos oscillator's state loads on their gate lines, drains driven to the true states, for their saturation voltage
xloadx loadx xcore.xchaos.xd vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98
xloady loady xcore.xchaos.yd vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=2.6 ad=1.218 as=1.218 pd=8.98 ps=8.98
xloadz loadz xcore.xchaos.zd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
eloadx loadx 0 xcore.xchaos.x 0 1
eloady loady 0 xcore.xchaos.y 0 1
eloadz loadz 0 xcore.xchaos.z 0 1

* the ring's input diode stands for the ring, which start-up does not need
xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(slow) v(xcore.xchaos.x) v(xcore.xchaos.xb) v(xcore.xmvib.comp) v(vdd)
+ v(xcore.xchaos.y) v(xcore.xchaos.yb) v(xcore.xchaos.z) v(xcore.xchaos.zb)
+ @m.xloadx.msky130_fd_pr__pfet_01v8[vdsat] @m.xloady.msky130_fd_pr__pfet_01v8[vdsat] @m.xloadz.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 5u uic
set wr_singlescale
set wr_vecnames
let chaos_x = v(xcore.xchaos.x) - v(xcore.xchaos.xb)
let comp = v(xcore.xmvib.comp)
let margin_x = v(vdd) - v(xcore.xchaos.x) - abs(@m.xloadx.msky130_fd_pr__pfet_01v8[vdsat])
let margin_xb = v(vdd) - v(xcore.xchaos.xb) - abs(@m.xloadx.msky130_fd_pr__pfet_01v8[vdsat])
let margin_y = v(vdd) - v(xcore.xchaos.y) - abs(@m.xloady.msky130_fd_pr__pfet_01v8[vdsat])
let margin_yb = v(vdd) - v(xcore.xchaos.yb) - abs(@m.xloady.msky130_fd_pr__pfet_01v8[vdsat])
let margin_z = v(vdd) - v(xcore.xchaos.z) - abs(@m.xloadz.msky130_fd_pr__pfet_01v8[vdsat])
let margin_zb = v(vdd) - v(xcore.xchaos.zb) - abs(@m.xloadz.msky130_fd_pr__pfet_01v8[vdsat])
wrdata startup.dat v(slow) chaos_x comp margin_x margin_xb margin_y margin_yb margin_z margin_zb
.endc
.end
