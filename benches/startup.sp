* sonchaos start-up from the supply ramp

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

xbias vdd 0 iref trim0 trim1 trim2 trim3 i0a i0b ima irep ivref imv ich iring sonchaos_bias
xchaos vdd 0 ich ima ia ib sonchaos_chaos
xmvib vdd 0 i0a i0b ia ib irep ivref imv vg vg slow sonchaos_mvib

* the ring's input diode stands for the ring, which start-up does not need
xringdiode iring iring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow loaded by the sampler clock and the synchroniser's first stage
xsampler slow 0 0 0 vdd vdd raw sky130_fd_sc_hd__dfxtp_1
xsync clk slow vdd 0 0 vdd vdd meta sky130_fd_sc_hd__dfstp_1
rclk clk 0 1k

.control
save v(slow) v(xchaos.x) v(xchaos.xb) v(xmvib.comp)
tran 2n 5u uic
set wr_singlescale
set wr_vecnames
let chaos_x = v(xchaos.x) - v(xchaos.xb)
wrdata startup.dat v(slow) chaos_x v(xmvib.comp)
.endc
.end
