sign stage of the chaos oscillator, x swept with y and z held

vdd vdd 0 {vdd}
ichaos vdd ich 10u
isink ima 0 10u
vnode node 0 1.0
rnodea node a 1k
rnodeb node b 1k

xdut vdd 0 ich ima a b sonchaos_chaos

* holding sources, open for the operating point and closed for the sweep
vcmx cmx 0 0.9
vhalf xp cmx dc 0 pwl(0 -0.1 20n 0.1)
exm xm cmx xp cmx -1
rholdxp xp xdut.x 1e12
rholdxm xm xdut.xb 1e12
vcmy cmy 0 0.9
rholdyp cmy xdut.y 1e12
rholdym cmy xdut.yb 1e12
vzp zp 0 0.9
vzm zm 0 0.9
rholdzp zp xdut.z 1e12
rholdzm zm xdut.zb 1e12

* one mim unit of the states, for the time unit
xcunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
iunit 0 unit dc 0 ac 1
runit unit 0 1e12

.control
op
let common_x = (v(xdut.x) + v(xdut.xb)) / 2
let common_y = (v(xdut.y) + v(xdut.yb)) / 2
let common_z = (v(xdut.z) + v(xdut.zb)) / 2
alter vcmx dc = common_x
alter vcmy dc = common_y
alter vzp dc = common_z
alter vzm dc = common_z
alter rholdxp = 1m
alter rholdxm = 1m
alter rholdyp = 1m
alter rholdym = 1m
alter rholdzp = 1m
alter rholdzm = 1m
dc vhalf -0.5 0.5 0.002
let x_diff = v(xp, xm)
let into_z = i(vzm) - i(vzp)
set wr_singlescale
set wr_vecnames
wrdata sign.dat x_diff into_z
tran 10p 20n
let x_diff = v(xp, xm)
let into_z = i(vzm) - i(vzp)
wrdata sign_ramp.dat x_diff into_z
ac lin 1 5meg 5meg
let unit_ff = 1e15 / (2 * pi * 5e6 * mag(v(unit)))
print unit_ff > unit.txt
.endc
.end
