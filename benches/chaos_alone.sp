chaos oscillator alone on bench currents

* supply ramp through 1 ohm
vramp ramp 0 pwl(0 0 1u {vdd})
rsupply ramp vdd 1

* bias currents at code 7, output pair into a held multivibrator node
ichaos vdd ich 10u
isink ima 0 10u
vnode node 0 1.0
rnodea node a 1k
rnodeb node b 1k

xdut vdd 0 ich ima a b sonchaos_chaos

.control
save v(xdut.x) v(xdut.xb)
tran 2n 5u uic
set wr_singlescale
set wr_vecnames
let chaos_x = v(xdut.x) - v(xdut.xb)
wrdata chaos_alone.dat chaos_x
.endc
.end
