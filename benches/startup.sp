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

* the ring's input diode stands for the ring, which start-up does not need
xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(slow) v(xcore.xchaos.x) v(xcore.xchaos.xb) v(xcore.xmvib.comp)
tran 2n 5u uic
set wr_singlescale
set wr_vecnames
let chaos_x = v(xcore.xchaos.x) - v(xcore.xchaos.xb)
let comp = v(xcore.xmvib.comp)
wrdata startup.dat v(slow) chaos_x comp
.endc
.end
