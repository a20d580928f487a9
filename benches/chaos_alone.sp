chaos oscillator alone on bench currents

* supply ramp through 1 ohm
* the dc value is the supply of the operating point and the ac runs; the transient
* starts from uic and follows the pwl from 0 V
vramp ramp 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply ramp vdd 1

* bias currents at code 7, output pair into a held multivibrator node
ichaos vdd ich 10u
isink ima 0 10u
vnode node 0 1.0
rnodea node a 1k
rnodeb node b 1k

xdut vdd 0 ich ima a b sonchaos_chaos

* state holds, open for the operating point and closed for the ac runs
vholdx holdx 0 0.9
vholdxb holdxb 0 0.9
vholdy holdy 0 0.9
vholdyb holdyb 0 0.9
vholdz holdz 0 0.9
vholdzb holdzb 0 0.9
rholdx holdx xdut.x 1e12
rholdxb holdxb xdut.xb 1e12
rholdy holdy xdut.y 1e12
rholdyb holdyb xdut.yb 1e12
rholdz holdz xdut.z 1e12
rholdzb holdzb xdut.zb 1e12

* differential ac drive, one state pair at a time
iacx 0 xdut.x dc 0 ac 0
iacxb xdut.xb 0 dc 0 ac 0
iacy 0 xdut.y dc 0 ac 0
iacyb xdut.yb 0 dc 0 ac 0
iacz 0 xdut.z dc 0 ac 0
iaczb xdut.zb 0 dc 0 ac 0

* bench mim units, as many and as large as the state units of one side
* the post script checks these stacks against the simulated block
vmimx mimx 0 dc 0 ac 1
xmimx1 mimx 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimx2 mimx 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimx3 mimx 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimx4 mimx 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
vmimy mimy 0 dc 0 ac 1
xmimy1 mimy 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimy2 mimy 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimy3 mimy 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimy4 mimy 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
vmimz mimz 0 dc 0 ac 1
xmimz1 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz2 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz3 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz4 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz5 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz6 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz7 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz8 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmimz9 mimz 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.control
save v(xdut.x) v(xdut.xb)
tran 2n 5u uic
set wr_singlescale
set wr_vecnames
let chaos_x = v(xdut.x) - v(xdut.xb)
wrdata chaos_alone.dat chaos_x

* operating point with every hold open
save v(xdut.y) v(xdut.yb) v(xdut.z) v(xdut.zb) i(vmimx) i(vmimy) i(vmimz)
op
let op_x = v(xdut.x)
let op_xb = v(xdut.xb)
let op_y = v(xdut.y)
let op_yb = v(xdut.yb)
let op_z = v(xdut.z)
let op_zb = v(xdut.zb)
wrdata chaos_op.dat op_x op_xb op_y op_yb op_z op_zb
alter vholdx dc = op_x
alter vholdxb dc = op_xb
alter vholdy dc = op_y
alter vholdyb dc = op_yb
alter vholdz dc = op_z
alter vholdzb dc = op_zb
alter rholdx = 1m
alter rholdxb = 1m
alter rholdy = 1m
alter rholdyb = 1m
alter rholdz = 1m
alter rholdzb = 1m

* x released and driven
alter rholdx = 1e12
alter rholdxb = 1e12
alter @iacx[acmag] = 1
alter @iacxb[acmag] = 1
ac lin 19 2meg 20meg
let omega = 2 * pi * real(frequency)
let c_x = imag(1 / v(xdut.x)) / omega
let c_xb = imag(-1 / v(xdut.xb)) / omega
let c_mim_x = -imag(i(vmimx)) / omega
wrdata chaos_ac_x.dat c_x c_xb c_mim_x
alter @iacx[acmag] = 0
alter @iacxb[acmag] = 0
alter rholdx = 1m
alter rholdxb = 1m

* y released and driven
alter rholdy = 1e12
alter rholdyb = 1e12
alter @iacy[acmag] = 1
alter @iacyb[acmag] = 1
ac lin 19 2meg 20meg
let omega = 2 * pi * real(frequency)
let c_y = imag(1 / v(xdut.y)) / omega
let c_yb = imag(-1 / v(xdut.yb)) / omega
let c_mim_y = -imag(i(vmimy)) / omega
wrdata chaos_ac_y.dat c_y c_yb c_mim_y
alter @iacy[acmag] = 0
alter @iacyb[acmag] = 0
alter rholdy = 1m
alter rholdyb = 1m

* z released and driven
alter rholdz = 1e12
alter rholdzb = 1e12
alter @iacz[acmag] = 1
alter @iaczb[acmag] = 1
ac lin 19 2meg 20meg
let omega = 2 * pi * real(frequency)
let c_z = imag(1 / v(xdut.z)) / omega
let c_zb = imag(-1 / v(xdut.zb)) / omega
let c_mim_z = -imag(i(vmimz)) / omega
wrdata chaos_ac_z.dat c_z c_zb c_mim_z
.endc
.end
